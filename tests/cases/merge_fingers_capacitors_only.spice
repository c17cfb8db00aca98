* merge_fingers test netlist without a transistor
.subckt array vin vout
Cw0 vin vout 1e-15
.ends array
