#!/bin/sh
# answers the threshold deck with its two levels, and the hold deck with waveforms that never move
deck="$2"
names=$(sed -n 's/^wrdata hold.txt //p' "$deck")
if [ -n "$names" ]; then
    echo " time $names" > hold.txt
    for time in 0 1e-6; do
        row=" $time"
        for name in $names; do row="$row 0"; done
        echo "$row" >> hold.txt
    done
fi
echo "nfet_off_v          =  5.758207e-01"
echo "pfet_off_v          =  1.017485e+00"
echo "ngspice-45 done"
