* ============================================================================
* tap_row.spice  Substrate and well ties of one column
* ============================================================================
* The ties are wires to the extractor, so the row holds no device. Its metal
* joins vssa to vss, which a level above shows by giving both ports one net.
* bl and blb pass through on Metal2.

.subckt tap_row vdd vssa vss bl blb
.ends tap_row
