Resistors lost after a DRC run in Magic
=======================================

While the stage-1 layout was brought up, LVS reported every poly resistor as res_generic_po. The test
script had run Magic's DRC in the drc(full) style before writing the GDS, and that style also sets
the output style, which drops the resistors' implant layer (86/20) from the GDS. The layout script
now writes the GDS before anything else can change the style, and DRC is left to the sign-off run.

A later edit named a layout procedure ``units``, which is also a Magic command. The script then failed
with a Tcl error, yet ``make layout`` passed, because Magic exited normally and the GDS of the run
before was still in place. The rule now deletes the GDS before it runs Magic, so a failed script
leaves no layout and the target fails.

When the RF devices became cells of their own, the script wrote four GDS files in one Magic run, the
two device cells, the body and the core. LVS of the core then found every poly resistor as
res_generic_po again, while the body, written just before it, was right. A second ``gds write`` of a
cell in the same run drops the implant as the DRC style does, and the core holds the body. Each cell
is now drawn and written once by a script of its own, and the core's script reads the other three
back from their GDS as read-only cells, so that Magic copies them to the core's GDS unchanged.
