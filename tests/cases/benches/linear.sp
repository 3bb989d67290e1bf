* Linear half: i0 + gm vin, which never compresses
.subckt half input collector vss params: second=0
Bcollector collector vss i = {i0} + {gm} * v(input) + {second} * v(input) * v(input)
.ends
