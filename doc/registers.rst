Registers
=========

The logic has 32 addresses of 16 bits on ref_clk. A write takes ``reg_addr``,
``reg_wdata`` and ``reg_we`` on a rising edge, and ``reg_rdata`` shows the addressed
register combinationally. Bits not listed read as zero and ignore writes, and so do
the unmapped addresses.

Writing the ratio register, or the control register with its start bit set, opens
the loop, clears lock and reruns the whole sequence from the drift writes, starting
one cycle after the write. The manual bit and the manual values take effect at
the next restart, the kp target and band window during the next calibration, and
the other settings at once. After a reset the sequence runs in automatic mode with
the reset values below.

.. list-table::
   :header-rows: 1
   :widths: 8 18 10 8 56

   * - Address
     - Field
     - Reset
     - Access
     - Meaning
   * - 0x00
     - control[0] start
     - 0
     - W
     - Writing 1 restarts the sequence. Reads as 0.
   * - 0x00
     - control[1] manual
     - 0
     - RW
     - At the next restart, skip the drift writes and the calibration and close the loop at once from the manual band, Kp and integral.
   * - 0x00
     - control[3:2] gear
     - 0
     - RW
     - 0 follows lock (acquisition until lock asserts, then tracking), 1 holds acquisition gear, 2 holds tracking gear. In modes 0 and 2 every drift hand-off still forces 64 cycles of acquisition gear.
   * - 0x00
     - control[4] tracker_off
     - 0
     - RW
     - 1 stops the drift tracker from making hand-offs.
   * - 0x01
     - ratio[2:0]
     - 4
     - RW
     - P of the divider, N = 16 + P (4 gives N = 20, 1.0 GHz). A write restarts the sequence.
   * - 0x02
     - kp_target[15:0]
     - 65
     - RW
     - Kp times the measured fine gain after calibration, in ppm.
   * - 0x03
     - run_acquire[15:0]
     - 16
     - RW
     - Longest run of equal decisions allowed in a clean 256-cycle window out of lock.
   * - 0x04
     - lock_windows[7:0]
     - 4
     - RW
     - Clean windows in a row needed for lock.
   * - 0x05
     - run_track[15:0]
     - 512
     - RW
     - A run of this length drops lock.
   * - 0x06
     - freq_window[7:0]
     - 2
     - RW
     - Largest distance of the frequency count (M = 1024) from 1024 for lock. Lock asserts only with the last count inside, and a count outside drops it.
   * - 0x07
     - band_window[7:0]
     - 8
     - RW
     - Largest distance of the chosen band's count (M = 1024, fine 24) from 1024. Further off sets cal_fail.
   * - 0x08
     - manual_band[7:0]
     - 0x80
     - RW
     - Band of the manual mode.
   * - 0x09
     - manual_kp[15:0]
     - 0x3000
     - RW
     - Kp of the manual mode, in fine units with 16 fractional bits.
   * - 0x0A
     - manual_integral[21:16]
     - 24
     - RW
     - Integer part of the manual mode's integral preset, in fine units.
   * - 0x0B
     - manual_integral[15:0]
     - 0
     - RW
     - Fraction of the manual mode's integral preset.
   * - 0x10
     - status
     - 0
     - R
     - Bit 0 lock, 1 cal_fail, 2 loop closed, 3 tracking gear, 4 Ki enabled, 5 drift array full, 6 drift array empty, bits 11:8 sequencer state (table below).
   * - 0x11
     - band[7:0]
     - 0x80
     - R
     - Band in use.
   * - 0x12
     - fine
     - 24
     - R
     - Bits 5:0 the fine code in use, bits 13:8 the fine search result.
   * - 0x13
     - drift_level[5:0]
     - 16
     - R
     - Drift cells set (cells 0 to level - 1 are set).
   * - 0x14
     - count_low[15:0]
     - 0
     - R
     - Count at fine 12 over M = 16384.
   * - 0x15
     - count_high[15:0]
     - 0
     - R
     - Count at fine 36 over M = 16384. The fine gain in ppm is (count_low - count_high) / 0.393216.
   * - 0x16
     - kp[15:0]
     - 0x3000
     - R
     - Kp in use (tracking gear), in fine units with 16 fractional bits. Ki is Kp / 256.
   * - 0x17
     - integral[21:16]
     - 24
     - R
     - Integer part of the PI filter's integral.
   * - 0x18
     - integral[15:0]
     - 0
     - R
     - Fraction of the integral.
   * - 0x19
     - freq_count[15:0]
     - 0
     - R
     - The last count of the frequency counter.

The sequencer's states, as read in status bits 11:8:

=====  ============  ===========================================================
State  Name          What happens
=====  ============  ===========================================================
0      clear         Five cycles with the loop open while the writer, tracker and counter restart
1      write         All 32 drift cells written, 0 to 15 set and 16 to 31 cleared
2      band          Binary search over band[7:0] at fine 24, M = 256 a step
3      band_final    The band found and each neighbour at M = 1024, the nearest kept
4      fine          Binary search over the fine code, M = 1024 a step
5      cal_low       Count at fine 12, M = 16384
6      cal_high      Count at fine 36, M = 16384
7      gain          Kp from the two counts
8      offset        Integral preset from the two counts
9      close         Preset loaded, loop still open
10     hold          Loop closed in acquisition gear with Ki = 0 for 8192 cycles
11     run           Ki enabled, lock test and drift tracker running
12     manual        Loop closed from the manual values, Ki enabled, lock test and tracker running
13     fail          cal_fail set, loop open at fine 24
=====  ============  ===========================================================

For example, a bench that wants the loop closed at once at band 82 with Kp of
0.2166 units and the integral at 26.5 units writes 82 to 0x08, 0x3773 to 0x09, 26
to 0x0A, 0x8000 to 0x0B and then 0b0111 to 0x00 (start, manual, acquisition gear
held). The integral and the fine code hold the preset from the third rising edge
after the control write, and the loop closes on the seventh. ``txpll.cosim.manual_start`` gives this sequence and
``txpll.cosim.Schedule`` clocks it in on short pulses before the reference starts.
