#!/bin/sh
echo "Note: Simulation executed from .control section"
echo "ngspice-45 done"
