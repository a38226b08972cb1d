* Multi-modulus divider, N = 16 + P with P = p_2 p_1 p_0, retimed on clk
.subckt mmd clk div p_2 p_1 p_0 vdd vss
xcell0 clk mod_1 p_0 fo_0 mod_0 vdd vss mmd_cell_tspc
xcell1 fo_0 mod_2 p_1 fo_1 mod_1 kill_1 vdd vss mmd_cell
xcell2 fo_1 mod_3 p_2 fo_2 mod_2 kill_2 vdd vss mmd_cell
* The last cell always divides by 2 and gets a permanent modulus.
* Its kill window (the second half of its high phase, four input cycles that no ratio stretches)
* clears the retiming flop, and mod_0 sets it.
xcell3 fo_2 vdd vss fo_3 mod_3 kill vdd vss mmd_cell
xretime clk mod_0 kill div vdd vss mmd_retime
.ends mmd
