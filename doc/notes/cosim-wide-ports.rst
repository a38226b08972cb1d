d_cosim drops the upper bits of wide ports
==========================================

The co-simulation wrapper was first planned with one 54-bit input port and one
103-bit output port. The shim that ``vlnggen`` compiles into the library builds
its bit masks as ``1 << i`` on a plain ``int``, so any port wider than 32 bits is
read and written wrongly. Verilator also turns a port over 64 bits into an array
of words, which the shim's masking does not handle at all.

We saw it with a 40-bit pass-through module built by ``vlnggen`` (ngspice 45,
Verilator 5.046). Bit 39 was driven high through an ``adc_bridge`` and read back
low at the output, and the run gave no warning.

Fix: the wrapper of the first loop's core split each vector into ports of 9 to 32
bits, declared from the most significant end. Verilator lists ports of one width
class in declaration order, so a deck still writes one vector from its top bit.
``txpll_logic_cosim``, the wrapper in use now, takes its 26 inputs in one port and
splits its 121 outputs into ``out_bits_3`` (31 bits) down to ``out_bits_0`` (30 bits),
so a deck writes ``[in25 ... in0]`` and ``[out120 ... out0]``. The co-simulation
test checks the port names, order and widths in the generated ``inputs.h`` and
``outputs.h``, and a smoke deck reads back band, ratio and a register through the
whole vector.

Note that the shim keeps the previous output values in a static array, so two
d_cosim instances of the same library in one deck would share it. This was read
in the shim source and not tried, and a deck should hold one instance.
