#!/bin/sh
echo "Note: Compatibility modes selected: hs a"
echo "ngspice-45 done"
