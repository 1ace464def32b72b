#!/bin/sh
echo "alpha1_n4_clk = 1.2.3e-15"
echo "ngspice-45 done"
