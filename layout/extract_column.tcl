# Ludvane core columns, extracted with resistance

# Extract each clipped column with the resistance of its wiring
# The columns, each as its file's stem and its cell, and the extraction style come from the
# environment, for example COLUMNS="slice:ludvane_core_column2" STYLE="ngspice(hrhc)". Ports are
# made of all labels, so that the resistor network keeps a node at each.
foreach column $env(COLUMNS) {
    lassign [split $column :] role cell
    gds read $role.gds
    load $cell
    select top cell
    extract do local
    extract style $env(STYLE)
    ext2spice lvs
    ext2spice hierarchy off
    ext2spice subcircuit top on
    ext2spice cthresh infinite
    extresist simplify off
    port makeall
    extract all
    extresist threshold 0
    extresist tolerance 1e-6
    extresist all
    ext2spice extresist on
    ext2spice -o ${role}_wired.spice
    puts "extract_column: wrote ${role}_wired.spice"
}
quit -noprompt
