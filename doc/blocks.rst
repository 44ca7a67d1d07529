OPHID blocks
============

Every analog block is one hand-written SPICE subcircuit in ``spice/``, named as
the file. The whole PLL is ``spice/ophid.spice``, which instantiates the ten
leaf blocks below. Ports are listed in subcircuit order, buses bit 0 first, and
every subcircuit ends with ``vdd vss``.

Conventions
-----------

* Supply is 1.8 V ±5% (``{vdd}`` in the benches), −40 to 125 °C.
* Devices are the kit's 1.8 V devices (``sky130_fd_pr__nfet_01v8``,
  ``sky130_fd_pr__pfet_01v8`` and their ``_lvt`` versions), ``res_high_po`` or
  ``res_xhigh_po`` resistors and ``cap_mim_m3_1`` capacitors.
* Every transistor carries junction areas, ``ad = as = 0.29·W`` and
  ``pd = ps = 2·(W + 0.29)`` in µm, per finger.
* Each internal net that would carry a noticeable wire has an estimated wire
  load, a plain capacitor to ``vss`` named ``Cw…`` with its estimate in the
  comment (about 0.1 fF/µm of routing). The ring is drawn, so it has none and
  every bench simulates its extraction instead.
* Digital levels are full swing. A bias port ``ib_*`` carries 10 µA (``ib_cp``
  14 µA, ``ib_ring`` 30 µA) that the bias block sources into a diode-connected
  ``nfet_01v8`` of the receiver, which mirrors it as it needs.
* Loop polarity: ``up`` means the feedback edge is late. Up charge raises
  ``vprop``, a higher ``vprop`` and a higher DAC code both draw more current
  from the ring's tail node, and more tail current makes the ring faster.

Ports
-----

========  ==========================================================================  ==========================================
Block     Ports                                                                       Function
========  ==========================================================================  ==========================================
bias      ``en ib_cp ib_gm ib_dac ib_t2d ib_vcm ib_ring vdd vss``                     Beta multiplier with start-up, temperature
                                                                                      compensated, 10 µA outputs, 14 µA on
                                                                                      ``ib_cp`` and 30 µA on ``ib_ring``
pfd       ``ref fb clr hold_up hold_dn up upb dn dnb vdd vss``                        Tri-state PFD, reset pulse ≤ 150 ps,
                                                                                      ``clr`` holds both outputs low, ``hold_up``
                                                                                      or ``hold_dn`` holds one on for the trim
cp        ``up upb dn dnb icp0..icp5 ib_cp ib_vcm vprop vcm vdd vss``                 Current-steering pump, 3.5 µA a code,
                                                                                      R = 10 kΩ in parallel with Cr = 0.32 pF
                                                                                      from ``vprop`` to ``vcm``
gm        ``vprop vcm ib_gm fast iprop vdd vss``                                      Sinks 75 µA + Gm·(vprop − vcm) from the
                                                                                      ring's tail node, Gm ≈ 150 µS at tt,
                                                                                      ``fast`` bypasses its gate filter
idac      ``dac0..dac10 ib_dac idac vdd vss``                                         Sinks code × 97.7 nA from the ring's tail
                                                                                      node (100 µA at mid-code)
vco       ``tail ifix band0..band4 en clk vdd vss``                                   Ring, tail mirror, bank and restorer,
                                                                                      tuned by the current sunk from ``tail``,
                                                                                      fixed share into ``ifix``; drawn in
                                                                                      ``layout/vco.tcl``
t2d       ``up dn clk ref n2 n3 n4 ratio0..ratio4 cal clr ib_t2d cnt0..cnt9 sign      Charge-pump T2D with its own window,
          ovr vdd vss``                                                               latched result
fbdiv     ``clk n0..n4 sync fb vdd vss``                                              ÷12 to ÷24, ``sync`` holds its phase
postdiv   ``clk sel0 sel1 oe dclk vdd vss``                                           ÷1, 2, 4, 8 and a glitch-free gate
outbuf    ``dclk clk_out vdd vss``                                                    Drives 50 fF
========  ==========================================================================  ==========================================

Converter timing
----------------

The T2D closes its own window, so the logic never has to guess when a result
is ready. The window closes ⌊N/4⌋ ring cycles after the falling edge of
``ref`` (about 0.75 Tref), which needs ``n2..n4`` only. At the close the
converter latches ``sign`` and ``ovr`` and clears its capacitor at once. The
counter keeps its count until it is cleared 2 to 2.5 ns after the next rising
edge of ``ref``, and the next discharge is held off until then, which loses no
count because a PFD pulse never ends before that edge. The logic samples
``cnt``, ``sign`` and ``ovr`` at the next rising edge of ``ref``, with at least
1 ns of margin on either side.

``ovr`` is set when the comparator has not tripped, or the charge phase is
still on, at the close. ``sign`` is 1 when ``up`` rose first. The discharge
current is I1·m/64 with m the ``ratio`` code (1 to 31), so the count is
(64/m)·terr·fvco.

To take a calibration count, the logic raises ``cal`` together with ``clr``,
releases ``clr`` at a rising edge of ``ref`` and drops ``cal`` at a later
rising edge. The counter counts every ring cycle in between, stops when
``cal`` falls, and holds the count until 2 ns after the first rising edge of
``ref`` that follows a close with ``cal`` low, which is where the logic reads
it. ``clr`` high clears the capacitor, the counter and the sign flag.
