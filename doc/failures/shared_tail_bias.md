# Shared tail bias loaded the first stage

With every PMOS tail on the ibp line, the first stage's output node pdif showed about 0.44 pF instead of 40 fF. The output stage's sources follow the signal, their tails' drain-to-gate capacitance moves the ibp line, and the line modulates the first pair's tails.

Each stage now takes its tail gates from its own RC filter off ibp (50 kOhm and a PMOS capacitor to vdd), which also holds the tails' VSG against supply ripple.
