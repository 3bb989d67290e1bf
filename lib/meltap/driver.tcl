# Driver dict of the first release

# Q0 and Q1 units per half, the ballast drop at typical, R3 and the unit's base stopper
# and the RC feedback resistor, in ohms, and the supplies, in volts. R1's rsil share is the
# part of R1 at 27 C in rsil, whose positive temperature coefficient gives the cold corners more
# bias current against the hot ones. The stability network
# follows: the bypass as a factor on the first rule, the rppd from each input pin to vss, and
# the damping from each base feed and each collector to vss, an rppd in ohms in series with a
# cap_cmim in farads, both zero where a branch is left out.
namespace eval meltap::driver {
    variable driver {
        emitters 1
        units 32
        ratio 8
        drop 0.45
        feed 400
        stopper 500
        feedback 600
        vcc 1.2
        vbias 3.3
        r1_rsil_share 0.2
        bypass_factor 1.5
        termination 30
        feed_damping 10
        feed_damping_capacitor 3e-12
        collector_damping 0
        collector_damping_capacitor 0
    }

    # Enable switch: the sg13_hv_pmos's width in um and the rhigh pull-up in ohms
    variable enable {width 1000 pullup 80000}
}

package provide meltap::driver 0.1
