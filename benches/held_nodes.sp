* mdiv held code at 100 ua on every input: one operating point, its node voltages written to
* nodes.txt, from which the held-code benches take a nodeset
.include $ROOT/benches/held_setup.sp

.control
set num_threads=1
op
print all > nodes.txt
.endc

.end
