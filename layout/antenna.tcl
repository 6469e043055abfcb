# Antenna check of one cell

# Read the GDS and the cell that the environment names
foreach name {ANTENNA_GDS ANTENNA_CELL} {
    if {![info exists env($name)]} {error "antenna: $name is not set"}
}
set gds $env(ANTENNA_GDS)
set cell $env(ANTENNA_CELL)
if {![file exists $gds]} {error "antenna: $gds is missing"}
puts "antenna: checking $cell from $gds"
gds read $gds
load $cell
if {[cellname list self] ne $cell} {error "antenna: $gds holds no cell $cell"}

# Extract the whole hierarchy here, since antennacheck reads the .ext files
select top cell
extract do local
extract no all
extract all

# Check against the antenna rules of the kit's technology file
antennacheck debug
antennacheck
puts "antenna: done with $cell"
quit -noprompt
