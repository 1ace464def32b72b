#!/bin/sh
echo "d0_wh0 = 1.0.0e-10"
echo "ngspice-45 done"
