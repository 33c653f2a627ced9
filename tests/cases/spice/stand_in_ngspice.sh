#!/bin/sh
# Prints what ngspice -p prints on a deck with an undefined parameter, then
# asks 200 times without reading its input and exits.

printf 'source undefined.sp\n\nNote: Compatibility modes selected: hs a\n\n\nCircuit: test\n\n'
printf 'Netlist line no. 2:\nUndefined parameter [vtrip]\n'
printf 'Netlist line no. 2:\nCannot compute substitute\n'

count=0
while [ "$count" -lt 200 ]; do
    printf 'Numparam expansion errors: Run Spice anyway? y/n ?\n'
    count=$((count + 1))
done
