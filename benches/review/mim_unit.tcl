# One C1 unit of the plavon_core capacitor array, extracted with its capacitance into $env(MIM_UNIT_DIR)

# the unit's size as the core sets it
set core [file join [file dirname [file normalize [info script]]] .. .. layout plavon_core.tcl]
set file [open $core]
if {![regexp -line {^set cap_unit ([0-9.]+)} [read $file] - cap_unit]} {error "no cap_unit in $core"}
close $file

set out [file normalize $env(MIM_UNIT_DIR)]
file mkdir $out
drc off

# the unit in a cell of its own, drawn and placed as layout/plavon_core.tcl does
load mim_unit_cap -silent
box values 0 0 0 0
sg13g2::cap_cmim_draw [dict merge [sg13g2::cap_cmim_defaults] [list w $cap_unit l $cap_unit]]
load mim_unit -silent
box values 0 0 0 0
getcell mim_unit_cap 0 child 0 0 parent 0 0
select top cell
gds write $out/mim_unit.gds

# Read the unit back from its GDS and flatten it, as signoff does with the core. Magic writes Vmim
# as an array of cuts and reads it back as a slightly smaller contact, which changes the fringe.
load mim_scratch -silent
cellname delete mim_unit
cellname delete mim_unit_cap
gds read $out/mim_unit.gds
load mim_unit
select top cell
expand
flatten -nolabels mim_unit_flat
load mim_unit_flat

# plates named as in a C1 unit: top plate (TopMetal1) in the middle, bottom plate (Metal5) on its rim
# outside the MIM
box values -0.1 -0.1 0.1 0.1
label VC1 c metal6
port make
set rim [expr {$cap_unit / 2 + 0.3}]
box values [expr {$rim - 0.1}] -0.1 [expr {$rim + 0.1}] 0.1
label VSS c metal5
port make

# flat extraction with every capacitor kept
cd $out
select top cell
extract do local
extract all
ext2spice hierarchy off
ext2spice subcircuit top on
ext2spice cthresh 0
ext2spice format ngspice
ext2spice -o mim_unit.spice
quit -noprompt
