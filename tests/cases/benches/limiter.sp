* Soft limiter half: i0 + imax tanh(gm vin / imax), with a second-order term where the driver asks for one
.subckt half input collector vss params: second=0
Bcollector collector vss i = {i0} + {imax} * tanh({gm} * v(input) / {imax}) + {second} * v(input) * v(input)
.ends
