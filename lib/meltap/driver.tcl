# Driver dict of the first release

# Q0 and Q1 units per half, the ballast drop at typical, R3 and the unit's base stopper
# and the RC feedback resistor, in ohms, and the supplies, in volts.
namespace eval meltap::driver {
    variable driver {
        emitters 1
        units 64
        ratio 8
        drop 0.45
        feed 400
        stopper 500
        feedback 600
        vcc 1.2
        vbias 3.3
    }

    # Enable switch: the sg13_hv_pmos's width in um and the rhigh pull-up in ohms
    variable enable {width 1000 pullup 80000}
}

package provide meltap::driver 0.1
