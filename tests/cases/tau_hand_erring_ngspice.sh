#!/bin/sh
echo "master_crossings = 1.0000000000e+00"
echo "Error: no such vector coarse_"
echo "Error: RHS \"coarse_ - 0.005\" invalid"
echo "ngspice-45 done"
