#!/bin/sh
echo "Circuit: * operating point"
echo "Note: Simulation executed from .control section"
echo "ngspice-45 done"
