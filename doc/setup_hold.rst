Setup and hold at the pins
==========================

Every input (WA, RA, DIN, WEN, REN) passes through a latch in ctrl that is open while the
internal precharge phase PCH is high and closes within two stages of the rising CLK edge.
The latch outputs go straight to the predecoders, the write drivers and the enable gates,
which start to act when ACT rises, about 0.3 ns after the edge. So an input must be set up
early enough that its latch output has settled before ACT, and held long enough that the
closing latch does not take the new value.

The bench
---------

The setup_hold bench (benches/setup_hold.sp, typed out by benches/setup_hold.py) holds
ctrl with the loads that its outputs see in the macro: both ports' predecoders with their
lines and final NAND3 gates, the 16 write drivers with 120 fF on each write bitline, the
PCHB and OLE gates of the 16 sense columns as kit devices, and the header, which supplies
VDDP and CLAMP. CLK and every input pin are driven through sky130_fd_sc_hd__buf_2 cells on
a supply of their own from sources with 200 ps edges. CLK runs at the shortest high and
low times (8 and 6 ns).

Each pin makes a setup move into the first rising edge and the opposite hold move after
the second, so one transient holds every case. Half the pins of each kind rise into the
first edge and fall after the second, the other half do the reverse. The address pins of
each half take bits of both ports and both light (A0 to A3) and heavy (A4 to A6) decoder
inputs.

A case passes when every latch output of its pins (Q and its complement, or the WEN and
REN latch outputs) stays within 10% of its rail from ACT at half the rail until CLK falls.
For setup, the pin moves from the old to the new value tSU before the CLK edge, and the
outputs must hold the new value. For hold, the pin moves tH after the CLK edge, and the
outputs must hold the old value.

Both times are taken between the pins at 50%, so a negative figure means that the input
may move after the edge (setup) or before it (hold). The search bisects each of the 12
cases (three kinds, setup and hold, rising and falling) at once, from 1.28 ns on either
side of the edge in 8 transients, to 10 ps at the sources. Each figure is measured on the
pins in the last transient that passed. A case that never passes prints 1000. Each kind's
figure is the worse of its rising and falling input, and tsu_ns and th_ns are the worst of
every pin.

The address setup is set by the complement line, which drives the A4 to A6 inputs of the
3-bit predecoders and must reach 90% of its rail by ACT. The latches themselves capture an
address that arrives about 0.1 ns later.

Results
-------

``signoff sim signoff/orolinestore.toml setup_hold --corner CORNER -j 1`` at each corner,
schematic, in ns:

.. list-table:: Setup and hold at the pins, worst of rising and falling input
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
     - fs_hot
     - sf_hot
   * - tSU, address
     - 0.112
     - 0.163
     - 0.078
     - 0.090
     - 0.131
   * - tSU, data
     - -0.012
     - 0.010
     - -0.010
     - 0.023
     - -0.020
   * - tSU, enable
     - 0.029
     - 0.072
     - 0.015
     - 0.036
     - 0.058
   * - tH, address
     - 0.057
     - 0.055
     - 0.048
     - 0.080
     - 0.049
   * - tH, data
     - 0.057
     - 0.055
     - 0.058
     - 0.090
     - 0.039
   * - tH, enable
     - 0.087
     - 0.094
     - 0.077
     - 0.120
     - 0.069

The datasheet gives one tSU and one tH for every input pin: the worst corner plus at least
50 ps, rounded up to 50 ps, so tSU = 0.25 ns (0.163 ns at ss_cold) and tH = 0.2 ns
(0.120 ns at fs_hot). The rows setup_time and hold_time hold every corner to them.

The hold case that design review DR11 raised, at ff_hot, needs 0.077 ns. The benches and a
register of the chip launch inputs 0.5 ns after the edge, so the hold has 0.42 ns to spare
there and 0.38 ns at fs_hot, the worst corner.
