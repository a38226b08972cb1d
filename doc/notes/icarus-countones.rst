Icarus miscounts ``$countones`` of a function result
====================================================

The first reset testbench counted unknown output bits with ``$countones`` applied
to the result of an automatic function that built a 103-bit mask. Icarus 13
returned 104 for a 103-bit value, and 13 for a mask that printed as all zeros, so
the reset test reported unknown outputs that were not there.

Fix: the testbench builds the mask in a task and counts its bits with a plain
loop. The test also checks the count before any reset, when the flops are still
unknown, so a counter that always returns zero would be caught.
