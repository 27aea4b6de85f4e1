=================
TRESA run record
=================

1. Runs
=======

Each figure below names the command that made it, the corner and whether it
comes from the schematic, an extracted layout or the model. Every figure of
this record comes from the schematic (transistors of the kit with estimated
wire loads). No layout is drawn and no model exists yet.

