# LNA core abstract

# Read the drawn core as Magic wrote it
gds readonly true
gds read build/layout/lna_core.gds
load lna_core
select top cell

# Number the pins in the subcircuit's order
set deck [open spice/lna_core.spice]
set order {}
while {[gets $deck line] >= 0} {
    if {[lindex $line 0] eq ".subckt" && [lindex $line 1] eq "lna_core"} {
        set order [lrange $line 2 end]
    }
}
close $deck
port makeall
if {[llength $order] != [port last]} {
    puts stderr "lef: the subcircuit has [llength $order] pins, the GDS [port last]"
    exit 1
}
set index 1
foreach name $order {
    if {[catch {port $name index $index}]} {
        puts stderr "lef: pin $name of the subcircuit has no label in the GDS"
        exit 1
    }
    incr index
}

# Pin directions and uses
foreach name {inp inn en lg} {
    port $name class input
}
foreach name {outp outn} {
    port $name class output
}
port vdd use power
port vss use ground

# Write only the labelled area of each pin as the pin, so that every pin keeps to its own metal and the
# rest of its net, which climbs through other layers, goes to the obstructions.
lef write build/layout/lna_core.lef -pinonly
puts "lna_core: wrote build/layout/lna_core.lef"
quit -noprompt
