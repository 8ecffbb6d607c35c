* ---------------------------------------------------------------------------
* search_devices.ctl   Search devices named from this run's netlist
* ---------------------------------------------------------------------------

* An extracted block numbers its devices anew, so the devices that the
* search reads are found by net in the netlist that this run simulates.
* Sourcing the written file loads it as an empty circuit of its own, which
* is removed at once; a missing file leaves no circuit and fails the run.
shell python3 $ROOT/measure/search_devices.py cells.spice search_devices.cir
source search_devices.cir
remcirc
