# Ludvane output core extraction

# Flatten the core
# Flat extraction takes the coupling between the top cell's wiring and the columns in full.
gds read ludvane_core.gds
load ludvane_core
flatten ludvane_core_flat
load ludvane_core_flat
select top cell
puts "ludvane_core: extracting capacitance"

# Extract capacitance only
# Resistance extraction would put some 300 ohm through each poly gate and twelve resistors on every
# finger. Each shorted dummy and dummy resistor gives a warning that a device misses a terminal,
# since all its terminals are one net: 1124 of them are expected.
extract do local
extract no resistance
extract do aliases
extract all
ext2spice lvs
ext2spice hierarchy off
ext2spice subcircuit top on
ext2spice cthresh 0
ext2spice -o ludvane_core_flat.spice
puts "ludvane_core: wrote ludvane_core_flat.spice"
quit -noprompt
