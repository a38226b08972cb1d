Six digits from echo
====================

``echo "RESULT name $&vector"`` prints the value with six significant digits,
whatever ``numdgt`` is set to. A frequency echoed in hertz therefore carries
up to 10 ppm of rounding, which is a few percent of one fine unit (250 to
500 ppm). We saw it when the RC deck of the ``test_spice`` suite printed
``1.23457`` for 1.23456789012.

Fix: a figure that needs more digits is formed in ngspice and printed with
``print``. ``txpll.spice.run`` takes a vector named ``result_NAME`` printed
this way as figure ``NAME`` (lower case), with eleven significant digits from
``numdgt=10`` in the run's ``.spiceinit``. Ratios and differences such as
``1e6 * (f_high / f_low - 1)`` can also be computed in the deck before the
echo, so that the six digits fall on the small number.
