Design failures
===============

Each failure met in design is kept here with its cause and fix.

Wordline driver inverted the row select
   The first driver had three inverters, so every unselected row was driven high and the marginal bench read row B in row A's slot. The driver now has two stages.

Mirror gate too low for the latch at ss_cold
   With pfet_01v8 mirror devices (w=2, l=1) the diode drop at 4 uA is 1.21 V at tt and 1.31 V at ss and -40 C, so VP would sit near 0.3 V at ss_cold, under the threshold of the latch's input pair and near the clamp's saturation edge. The mirror uses pfet_01v8_lvt (w=4, l=4), whose drop is 0.7 V to 0.9 V.

Latch kickback moved the sense node
   A StrongARM latch with its tail switch under the input pair pulled SN and VP down by about 100 mV when the strobe rose. SN, a high-impedance node, recovered faster than the shared VP, and a 45 kOhm cell read 0. The clock switches now sit above the input pair, whose sources stay at VSS, so kickback reaches SN only through the gate-drain capacitance.

Latch decided by its cross-coupled pair
   A latch clocked by a PMOS switch at the top, with its outputs reset low, let the cross-coupled pair regenerate before the input pair could act. Its offset exceeded 30 mV in most mismatch samples. The latch now integrates from nodes precharged to VDD, so the input pair acts first.

Offset from minimum-length latch devices
   With the cross-coupled devices at w=1, l=0.15 the offset sigma was 5.6 mV over nine samples at tt, because the kit's mismatch grows steeply below l=0.5. The cross-coupled devices and the clock switches are now w=4, l=0.5, which gave 4.8 mV over nine samples.

Wider input pair raised the offset
   An input pair of w=8, l=0.5 in place of w=4, l=1 raised the offset sigma to 19 mV over nine samples at tt. The cause was not found, and the pair was restored to w=4, l=1.
