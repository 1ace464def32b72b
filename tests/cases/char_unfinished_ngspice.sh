#!/bin/sh
echo "Note: Simulation executed from .control section"
echo "d0_wh0 = 1.000000e-10"
