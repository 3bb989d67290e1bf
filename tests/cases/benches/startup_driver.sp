* Stand-in driver for the start-up bench: a supply current that follows en through two lags
* The current is i0 ((1 + overshoot) s_fast - overshoot s_slow) + bump i0 p, where each s rises as
* 1 - exp(-t / tau) after en rises and p is a 100 ns triangle at 2.05 us, with a leakage resistor
* from vcc to vss. Copying en through E sources keeps the lags' charge off the en supply.
.subckt driver inp inn outp outn vcc vbias en vss

* Follow en through the two lags
Een_fast copy_fast vss en vss 1
Rfast copy_fast fast {tau_fast / 1p}
Cfast fast vss 1p
Een_slow copy_slow vss en vss 1
Rslow copy_slow slow {tau_slow / 1p}
Cslow slow vss 1p

* Shape the late bump
Vbump pulse vss pwl(0 0 2u 0 2.05u 1 2.1u 0)

* Draw the supply current and the leakage
Bsupply vcc vss i = {i0} * ((1 + {overshoot}) * v(fast) - {overshoot} * v(slow)) / {vdd} + {bump} * {i0} * v(pulse)
Rleakage vcc vss {leakage}
.ends
