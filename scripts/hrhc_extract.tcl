# Extraction of one tile point with the kit's high-resistance wiring values

set cell $env(MELTAP_POINT)
set output $env(MELTAP_OUTPUT)
crashbackups stop
drc off

# Read the flat copy of the point that scripts/flat_layout.py wrote, as signoff extracts a flat one
gds readonly true
gds read $env(MELTAP_LAYOUT)
if {[cellname list exists ${cell}_flat] eq "0"} {
    puts stderr "hrhc_extract.tcl: FAIL, no cell ${cell}_flat in $env(MELTAP_LAYOUT)"
    quit -noprompt
}
load ${cell}_flat
select top cell
expand

# Extract with the hrhc variant: 20 ohm a cut for Via1 to Via4 and 4 ohm for TopVia1
extract style ngspice(hrhc)
extract do local
ext2spice lvs
ext2spice hierarchy off
ext2spice subcircuit top on
ext2spice cthresh 0
extresist simplify off
port makeall
extract all
extresist threshold 0
extresist tolerance 1e-6
extresist all
ext2spice extresist on
ext2spice -o $output
puts "hrhc_extract.tcl: $cell -> $output"
quit -noprompt
