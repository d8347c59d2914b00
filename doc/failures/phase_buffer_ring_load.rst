Reworked phase buffers loaded the ring past the amplitude row at ss
===================================================================

The phase buffer reworked for its offset (160-fin sram pair at 80 uA, 128-fin mirror on 5 kohm,
24:12 feedback inverters on 6 kohm, 12:12 output; see buffer_offset.rst and buffer_edge_delay.rst)
has 4.2 fF of input capacitance at tt against 0.7 fF, so each ring output carries about 7 fF more.
In the clean-clone CI run of commit c1c33ee the vco bench at ss read amp_err_pct 8.26% against the
8% of the amplitude row, which the former buffer met at 6.92% (clean-clone CI run of commit
500ae35). The worst points were the low bands at vctrl 0.25 V, 215 to 216.5 mV, with the settled
vtail at 0.595 V, 0.070 V below vdd (0.099 V before): the heavier load needs more tail current for
the same amplitude, and near the top of vtail's range at ss the amplitude follows the varactor's
load across the staircase more than vtail's small corrections can take back. In the same run the
held pull at tt lost its operating point with every method (trouble at vtail), which a first guess
for the buffers' amplifier nodes cured in a study deck.

Fix. cml2cmos is back to the former design (24-fin pair, 32-fin mirror on 5 kohm, 4:2 inverters on
20 kohm), whose offset sigma the buffer bench now reads at 5.6 mV, so phase_spacing stays open. The
reworked design stays in the history at commit 8745694. A buffer that meets the 2.5 mV offset and
the 1.5 degree spacing must do so with less input capacitance (a smaller pair behind a
low-offset preamplifier, or an offset trim) or with the ring's headroom at ss raised first.
