* Gradual limiter half: the soft limiter and a soft part that limits early, so that the gain falls slowly from small signal
.subckt half input collector vss params: second=0
Bcollector collector vss i = {i0} + {imax} * tanh({gm} * v(input) / {imax}) + {soft_imax} * tanh({soft_gm} * v(input) / {soft_imax})
+ + {second} * v(input) * v(input)
.ends
