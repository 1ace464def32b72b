#!/bin/sh
echo "d0_wh0 = 1.000000e-10"
echo "Error: no such vector d0_wl0"
echo "ngspice-45 done"
