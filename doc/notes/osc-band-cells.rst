Band array cell sizes
=====================

The band array was planned with three unary cells of geometric size on
band[7:6] and six binary cells on band[5:0]. With binary cells of one fixed
size, geometric unary cells cannot keep adjacent codes adjacent in
frequency. If a unary cell is smaller than the binary range, the code after a
quarter boundary falls back by the difference (about 24 binary steps for the
first cell when the quarters start in the ratio 1.26). If it is larger, the
band curve has a gap. Either way the overlap of bands 63 and 64 (and 127 and
128, 191 and 192) fails the band overlap row by a wide margin. Truly geometric
quarters would need every binary cell to grow with the quarter as the fine
units do, which triples the array's switches.

The band array therefore uses three equal unary cells of 64 LSBs and six
binary cells of 1 to 32 LSBs. The band curve is then monotonic with a
nearly constant step. The cost is a wider spread of fine gain inside the
first quarters (the node capacitance changes by about 1.3 to 1 across
quarter 0), which the fine unit's own scaling per quarter has to absorb.

The first cut built every cell from one 0.97 um MIM square over a minimum
switch. Those squares move by -25% and +31% at the kit's cap corners, which
broke the reach at ff (see the note on band reach at ff and ss), so the
cells are now thin-oxide gate capacitors. The LSB is one 0.42 by 1.9 um
device and every other cell uses devices of 0.42 by 3.8 um, each worth two
LSBs. A gate capacitor varies by under 2% across the corners, as the fine
unit does, so the band step and the fine range keep their ratio at every
corner.
