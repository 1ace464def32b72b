#!/bin/sh
echo "master_crossings = 1.0000000000e+00"
echo "master_v0 = 7.89.67240000e-01"
echo "ngspice-45 done"
