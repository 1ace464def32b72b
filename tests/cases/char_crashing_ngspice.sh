#!/bin/sh
echo "d0_wh0 = 1.000000e-10"
echo "ngspice-45 done"
exit 3
