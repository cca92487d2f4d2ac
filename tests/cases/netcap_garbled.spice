* a capacitor line without its value
.subckt cell a out vdd vss
Cw0 mid vdd
.ends cell
