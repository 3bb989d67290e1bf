# Swept set of the unit HBT tile

# The ballast runs from 700 ohm (64 units at 0.10 V) to 2400 ohm (128 units at 0.15 V),
# and the largest bypass share is 40 pF per half spread over the smallest array of 32 units.
namespace eval meltap::points {
    variable unit_hbt [dict create \
        unit_hbt_e1_b700_s100          {emitters 1 ballast 700  bypass 0        stopper 100} \
        unit_hbt_e1_b2400_s1000_c1p25  {emitters 1 ballast 2400 bypass 1.25e-12 stopper 1000} \
        unit_hbt_e4_b700_s1000_c1p25   {emitters 4 ballast 700  bypass 1.25e-12 stopper 1000} \
        unit_hbt_e4_b2400_s100         {emitters 4 ballast 2400 bypass 0        stopper 100}]
}

package provide meltap::points 0.1
