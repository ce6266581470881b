Design failures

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

Wide input pairs raised the offset
   An input pair of w=8, l=0.5 in place of w=4, l=1 raised the offset sigma to 19 mV over nine samples at tt, and an lvt pair of w=8, l=1.5 gave 15 mV. A wide pair holds the nodes under it near VSS, so it works in triode while the latch integrates, and its gain over the cross-coupled pairs falls. The pair is now narrow and long (lvt, w=3, l=4), which keeps it saturated.

Latch too slow at ss_cold
   With a regular-threshold input pair (w=2, l=2) the whole macro read 120 bits wrong at ss_cold and the marginal bench missed in 14 of 20 samples there, although SN and VP were 620 mV apart. VP sits near 0.66 V at ss_cold, under the input pair's threshold at -40 C, so neither side discharged within the strobe. The input pair is nfet_01v8_lvt, and the cross-coupled pairs were lengthened to l=1 to win back the offset that the lvt mismatch costs (3.3 mV over twelve samples at tt).

Bias start-up leg stayed on
   The start-up detector was smaller than a unit of the beta multiplier's NMOS, so the weak pull-up overpowered it at ss and 1.8 V and at fs_cold, and the start-up leg never released. The detector is now a full unit.

Slow bias start-up at ss_cold
   The start-up device ran from the PMOS gate line to the NMOS gate line, whose level near 0.6 V left it barely on, and settling took 0.35 us at ss_cold. It now pulls the PMOS gate line to VSS.

Floating node from a bias cascode
   A cascode on the degenerated NMOS left a node floating with EN low, which raised the off current eightfold and widened the temperature spread. The cascode was removed.

Model bin with a negative Pclm
   A pfet of w=0.42, l=20 falls in a kit bin whose Pclm is negative at ss, which ngspice reports as fatal without ng_nomodcheck. The start-up pull-up is w=0.5, l=20.

Bias settling read late at the default tolerance
   At the default reltol the slow tail of the reference current lagged by more than 1 % until the next breakpoint. The bias_start deck sets reltol to 1e-4 and places EN away from the supply-ramp breakpoint.

Bias mirror headroom
   With pfet_01v8 mirror devices the bias's PMOS gate line sat about 1.27 V below VDD, which left little headroom at ss_cold. The mirror uses pfet_01v8_lvt.

POR output on the wrong side of the comparator
   The first detector took its output from the side that rises while the comparator is starved at low VDD, and POR_N went high between 0.33 V and 1.0 V of the ramp. The output is now taken on the single-pnp side, which stays low until the comparator has current.

POR released early on a fast ramp
   On a 1 us ramp the comparator output followed VDD through its capacitance and briefly released the detector. A 34 fF capacitor from VDD feeds an NMOS mirror that holds the output low while VDD rises, which costs about 0.1 nA on a 1 ms ramp.

Power-down leakage of short PMOS devices
   The whole macro drew 6.4 uA at ff_hot in power-down against a limit of 2 uA. Minimum-length pfet_01v8 devices that are off in power-down leak about 52 nA per um there, and the latch output buffers and wordline drivers held 6 um of them in each slice and 4 um in each driver. These devices are pfet_01v8_hvt, which leaks about 0.07 nA per um, and the macro now draws 0.49 uA, of which 0.485 uA is the POR.

Inverted comparisons in ngspice control blocks
   In a .control block a bare ``<`` or ``>`` is taken as a file redirection, so the first marginal bench wrote to a file named after a vector and printed no error count. The benches use ``lt`` and ``gt``.

Latch node driven under VSS at enable
   With the sense nodes held at VDD in power-down, each SN fell to the bitline level when EN rose, and the large gate of the input pair coupled the floating node under it to -0.22 V. The clock switch above it then conducted from VDD for microseconds, and the bias_start figure, which takes a sense core's supply current, read 1.2 us at tt. A reset device on that node, gated by the inverted strobe, cured it but raised the offset sigma to 13 mV, because its mismatch acts while the strobe turns on. The sense nodes are now held at VSS in power-down, so they rise at enable and never drive that node under VSS.

Bias settling goal missed at ss_cold
   With mirror units of pfet_01v8_lvt w=4, l=4 and the lvt input pairs of four latches on it, VP carried about 1.1 pF and slewed down from VDD on the reference current alone, so bias_start read 0.404 us at ss_cold against the goal of 0.4 us. The mirror units are now w=2, l=2, with the same W/L and so the same VP, and ss_cold settles in 0.31 us. The trip resistance spread grows with the smaller units, which the marginal bench covers with its sense-node margins of about 600 mV.

Column current at a wordline edge
   The first integrating slice drew a 22.8 uA peak from the column at tt when a 150 Ohm cell followed a blank one, against the 20 uA limit. The clamp (w=1, l=2) carried about 11 fF of gate charge at its source, and the balance load's resistor hung on the bitline, so both emptied into the cell when its wordline rose. The clamp became w=0.5, l=1 with the same W/L, in every copy, and the balance load's access device moved to the bitline end, which gave 17.9 uA at ff_hot over 20 samples on the schematic. The marginal bench also loads each wordline with the other twelve gates of its row, as in the array.

   The drawn core put the peak back at 22.0 uA at ff_hot over 20 samples. About half of it is the core's own bitline capacitance (about 3.4 fF of wire and the clamp's source) emptying into the cell within 0.2 ns of the wordline edge. A longer clamp, a resistor in series with the clamp and a resistor in series with the clamp's gate were each tried on the schematic and gave 22.7 uA to 27.1 uA, because each adds charge at the bitline or a step across the resistor. The wordline driver's pull-up is now a weak hvt pfet (w=0.42, l=0.5), so the wordline rises from 10 % to 90 % in 2.0 ns to 2.9 ns and the bitline falls over 1.2 ns to 2.2 ns (marginal bench at tt, ss_cold and ff_hot). The plan's budget of 0.5 ns for the wordline edge is given up for the column limit, and the integration still has about 22 ns of its 25 ns. The peak is 17.1 uA at ff_hot over 20 samples with the drawn core, and the read margins did not move.

   A first floorplan of the drawn core, with the clamps grouped in the middle, hung 7 fF to 13 fF of wire on each bitline and gave 23.9 uA at tt and 30.4 uA at ff_hot. Each clamp now sits over its own slice, with the bitline devices in that slice's top row.

Sense node left far from VP after the equalise pulse
   With a regular-Vt transmission gate (nfet w=0.42 and pfet_01v8_hvt w=0.84), SN was still 166 mV above VP when EQ fell at ss_cold, where SN sits near 0.7 V and neither device has overdrive, so a 43 kOhm cell read on the wrong side of VP. The gate is an nfet_01v8_lvt (w=1) and a pfet_01v8_lvt (w=2, l=0.35), which leaves SN within 5 mV of VP.

Equalise switch leakage in power-down
   The lvt switch put VEQ at VDD over a grounded SN in power-down, and the macro drew 9.4 uA at ff_hot against the 2 uA limit. VEQ is now held at VSS with the sense nodes, and an hvt pfet cuts the supply of the copy of VP.

Layout rule slips in the first drawn slice
   KLayout and Magic found contact straps on tall devices within 0.15 um of the gate bar, tap vias 0.15 um from source vias on the same track, two via1s merged into one at a dummy resistor's strap, and an n-tap outside the nwell at the cell edge. The gate bar was moved to 0.45 um above the diffusion, tap vias skip places near other vias, the dummy strap uses a single via2, and the tap diffusion sits 0.3 um inside the cell edge.

Unequal sense-node wiring
   The common-centroid mirror row spreads each unit's fingers along the whole row, so the first drawing gave the four SN nets 21 fF to 31 fF of wire. With the smaller input pair that is a spread of about 10 % in the integration rate between slices. The mirror row was re-centred between the outer slices, two SN tracks were moved to a free track of the clamp row, and the short ones were extended, so the four now carry 24.9 fF to 25.0 fF. An SN column placed 0.7 um from a VP pin column added 0.46 fF to VP, and SN tracks beside a neighbouring bitline added 0.15 fF to it, so both were moved apart.

Trip resistance of the model against the transistors
   The model's first read equation, the static balance V_BL / (MIRROR_RATIO * I_REF) - R_ACC, gave 50.9 kOhm at tt, where the extracted slice tripped at 44.7 kOhm, about 14 % apart against the 10 % row (``signoff sim`` runs of the first model bench, before commit 4d11f36). The sense node integrates the mirror current from the end of EQ, but the cell current only flows once the slow wordline has turned the access device on, and for that gap the bitline has no sink, so SN rises by about 80 mV before the cell current starts. The model now takes the cell current from a wordline delay T_WORDLINE after the end of EQ. Taken at the wordline's half-supply point (0.5 ns to 2.3 ns), the error was 7.7 % to 11.0 % over the five corners, with tt (10.6 %) and fs_cold (11.0 %) over the row. Taken where the wordline reaches 90 % of VDD (2.0 ns to 4.8 ns), where the access device is fully on, the error was 1.0 % to 5.6 % in the same runs, and it is 1.2 % to 5.5 % in the clean-clone run of commit e54737e. The 90 % point was chosen after both results were seen. The integral of a 47 kOhm cell's current gives an effective delay of only 1.3 ns to 1.8 ns at tt, so the 90 % point also absorbs about 2 ns of other start-of-integration effects that the model leaves out: the charge that the equalise switches inject as they open, and VEQ sitting about 26 mV under VP. A 1 pF capacitor on VP, tried on a copy of the trip deck, lowered the trip further, so the dip of VP during EQ is not the cause. Removing the gap in the circuit, by switching the balance load off together with the access device's turn-on, would bring the transistor trip back towards the static balance, at the price of a change to the drawn core.

Logic current while reading and when idle
   The first routed sequencer drew 64.6 uA while reading and 4.95 uA when idle at 20 MHz (``scripts/seq_flow.py``, typical Liberty, gate-level activity), against a budget of about 15 uA and well under 1 uA. Four synchroniser flops and three root clock buffers ran on the free clock, the power-on wait counter was clocked through every read, and each of 16 wordline flops and 17 clock gates saw every edge. CLK now drives a single clock gate, the synchronisers, EN and READY share a gate that opens only while they have work, the wait counter has its own gate, one step counter replaces the state, bias and row registers, the wordline selects are decoded from eight flops, and the row gates hang off a gate opened by SAE. The flow gives 36.9 uA while reading and 0.29 uA when idle. The shadow flops, the logic and the port buffers, about 13 uA together, do not depend on the clock tree, so the 15 uA budget is out of reach with this data path. The wake-up current stays inside the 400 uA limit with the logic added.

One-clock rows for the 1.5 us wake-up
   The stretch of 1.5 us needs rows of one clock, 2 + 9 + 16 + 1 clocks in all. The attempt placed the edges of each row as a delay chain of kit cells would: the strobe at the rising edge, the old wordline off and EQ on a delay d1 later, EQ for d2, then the new wordline until d1 after the next edge, with the row loaded just before d1. A copy of the marginal deck with these edges was run once at each corner on the extracted core, with d1 and d2 of 15 ns and 8 ns at ss_cold, 9 ns and 4.8 ns at tt and fs_cold, 10 ns and 5.3 ns at sf_hot and 6.3 ns and 3.4 ns at ff_hot, after the 2.4 to 1 spread of kit buffer delays between ss_cold and ff_hot. At tt, ff_hot, sf_hot and fs_cold every cell read correctly, with 580 mV to 778 mV of sense margin and at most 14.6 uA of column current. At ss_cold the latch had not decided the two programmed cells when the row was loaded, because it takes 13 ns to 16 ns there. With d1 of 20 ns at ss_cold every cell read correctly with 580 mV of margin. With d1 of 30 ns only 12 ns were left to integrate, the margin fell to 276 mV against the 300 mV row, and two cells read wrong. The latch takes about 28 ns at the crossing of ss, 1.62 V and -40 C with low resistance, while a delay chain there is no slower than at ss_cold, so no single d1 both waits for the latch at that crossing and leaves enough integration. The delay-chain block, the one-clock sequencer and the whole-macro runs were therefore not built, the two-clock timing ships, and wake_time_stretch stays at 2.40 us. A latch that decides within about 15 ns at the slow crossings would open the window.

Short POR pulse after a supply dip
   The RC capacitor was emptied only while the comparator flagged a low supply, and at 0.7 V and -40 C the comparator's pair and every PMOS device carry almost nothing, so the capacitor was only partly emptied and POR_N rose 1.03 us after a dip at ss, 1.62 V, -40 C with low resistance. A shallow dip flagged the comparator late and left the capacitor charged. The comparator now sets a latch that drives the discharge device and the release gate and clears only once the detector is good and the Schmitt trigger sees the capacitor empty, so the capacitor is emptied with full gate drive once VDD is back. The RC resistor is 20 % longer, since with low resistance and capacitance the RC delay alone was 1.2 us.

POR released near 0.6 V with the latch alone
   With the latch in place of DIS at the release gate, POR_N rose at about 0.6 V on a 2 us ramp at sf_hot, because the latch's weak pull-up left its output near 0.2 V there. The release gate takes DIS as well.

False operating point of the RC resistor
   A supply switch above an RC resistor split in two 120 um segments gave an operating point at full VDD with RC at 233 V and 1 mA into the supply at fs_cold, where the kit's voltage coefficient makes res_xhigh_po's resistance negative. The switch at the capacitor end lost about 0.8 V of headroom while the capacitor was low and lengthened the delay by 20 % at tt. The resistor is one 240 um segment below the switch, and the operating point is the true one at every corner and crossing, and at 1.3 V to 1.98 V at seven of them.

Kit delay gates out of their bins at ss
   A chain of sky130_fd_sc_hd__dlygate4sd3_1 cells was 0.28 ns a cell at ss_cold against 0.38 ns at tt, because its l=0.5, w=0.42 devices fall in model bins whose ss parameters are out of range (ngspice reports a negative Pclm and Dsub there). The strobe window of ``spice/sense_timing.spice`` is a chain of sixteen clkdlybuf4s50_1 cells, whose delay scales as expected, 0.38 ns at tt, 0.64 ns at ss_cold and 0.28 ns at ff_hot.

Latch decided by its cross-coupled pairs again
   The first pmos latch had its input sources at VDD and the strobe switches between the input drains and the cross-coupled pairs. As the switches closed, the input drains, held at VDD, shared their charge with the drains below, held at VSS, before the inputs could act. Its offset sigma through the real path was 6.2 mV with a 4 um2 lvt input pair, 5.6 mV with 8 um2 and 8.7 mV with 16 um2 (offset bench, tt, 30 samples, schematic), so a larger pair made it worse. A regular-Vt pmos pair, which matches about twice as well, did not decide within 10 ns at tt, because VDD minus VP is near its threshold. The strobe switch is now the latch's tail, so the input drains start from the reset level and the inputs act first: 3.06 mV with an 8 um2 pair and 2.59 mV with 12 um2.

Nmos latch on a raised equalise level
   To give an nfet_01v8 input pair, which matches three times better than an lvt pmos pair, its overdrive at ss_cold, VEQ was raised about 0.3 V above VP by a resistor drop in the copy. With the input pair behind strobe switches the offset through the real path was +32 mV at tt and about -55 mV at ff_hot for unmismatched slices. With a tail switch the tail's kick pulled SN and REF down by 250 mV to 480 mV at the strobe and left the pair with no overdrive, so the latch had not decided 10 ns later at tt. The raised level also took 0.3 V from the mirror unit's headroom at ss_cold and moved the trip from about 51 kOhm to 63 kOhm there. The latch has a pmos input pair at VP's level.

Column current from the latch tail's kick
   With the pmos tail, a programmed cell's SN near 0.12 V was kicked up by about 0.9 V as the strobe rose, through the channel of its fully-on input device, and the clamp passed 22.6 uA to 23.7 uA into the column at ff_hot over 20 samples. A clamp of l=1.3 in place of l=1 gave 22.0 uA, since the replica raises VCLAMP to keep the reference current and the peak ratio hardly moves. All clamps, the bias's replica included, are now w=0.42, l=2, whose larger overdrive at the reference current lowers the ratio of the grounded-bitline current to the reference current. The peak is 17.7 uA at ff_hot over 20 samples on the schematic, and the clamp stays saturated at the balance point at ss_cold.

Equalise copy gated at both ends
   The first gated copy of VP cut the supply and the access device of a ten-unit copy between pulses, so VEQ could keep its level on the units' gates. The equalise switches' charge and the copy's rising clamp source drove VEQ 260 mV up between pulses, and the clamp's gate kicked VCLAMP by 100 mV as EQ fell, which raised the column peak to 19.3 uA at ff_hot. One master unit with its own column now holds VEQ between pulses, and nine more units and a plain resistor load join it during EQ, so no clamp source moves.

Equalise load against the wake-up current
   A load of five resistor segments, about five reference currents, in place of three would save about 12 uA of the wake-up current at tt, but after a blank read at ss_cold with a 45 % high phase SN was still 100 mV above REF when EQ ended, since the load alone sinks the charge of the four sense nodes. Three segments bring SN and REF together about 3 ns before EQ ends there. The analog wake-up current at tt stays at 158 uA on the schematic and 188 uA on the extracted core against the 150 uA stretch, because the equalise time left in the high phase and this current pull against each other; the drawn core's wiring adds the rest, charged once a clock.

Latch tail leakage in power-down
   The latch's regular-Vt pmos tail (w=8) and the copy's supply switch leaked 0.71 uA a core at ff, 1.98 V and 85 C with their drains grounded, and pd_current read 3.35 uA against 2 uA. Both are hvt, which leaves 14 nA a core.

Net named EQ in a bench
   ngspice reads ``v(eq)`` in a control expression as the comparison operator, so a ``wrdata`` or ``meas`` on a net named EQ fails. The benches name the equalise net EQL at the top level.

Systematic latch offset in the redrawn core
   The first drawing of the tail-switched latch gave 31.2 mV of offset on the extracted core with no mismatch (offset bench at tt, ``--samples 0``), against 1.1 mV on the schematic. D1's track lay beside the tail node and D2's beside VDD (2.6 fF and 1.4 fF to the tail), X2's gate track lay beside SAEB and X1's did not, the strobe inverter's columns ran beside SN0 alone, and REF's gate track lay nearer the tail diffusion than SN's. D1 and D2 now lie between two tail tracks, the cross-coupled gate tracks between two SAEB tracks and the input tracks between two VDD shields. The strobe inverter stands on the first slice's centre line, and a VEQ column rises beside each SN and REF column. The offset is now 0.62 mV.

Sense nodes coupled between slices
   In the mirror row each slice's REF track ran beside the next slice's SN track along the whole row, and the facing drains of neighbouring islands belonged to different slices, which put 3.3 fF to 4.1 fF between the REF of one slice and the SN of the next. A programmed neighbour would then have moved a floating REF by about 15 mV. Each slice's SN and REF pair now lies between two VDD shield tracks, a VDD strip stands in each gap between mirror islands, and no coupling between slices exceeds 0.23 fF.

Trip moved by the neighbours' data
   A slice read after a blank cell trips at 51.2 kOhm when its three neighbours are blank and at 46.4 kOhm when they are programmed (model bench, tt, extracted core), a shift of 9.5 % against the 5 % project row. A blank neighbour's bitline rises from 0.2 V towards VCLAMP minus a threshold and its sense node to VDD while the row integrates. The bitlines' rise couples through the clamp gates into the shared VCLAMP, which the bias replica holds only through the output resistance of its diode, so the read column's bitline and its cell current rise. The sense nodes' rise couples through the mirror units' gate capacitance into VP, so the mirror current falls. Both make a blank row read a cell as more conductive; the shift was traced on waveforms of the trip deck at tt, which the bench does not print. The first attempt, a latch reference REF for each slice in place of the shared VP, removed the latch's own share only. A replica with a lower output impedance on VCLAMP, a cascode on each slice's mirror unit, or a limit on a blank bitline's rise is the next attempt; the row stays listed in ``signoff/pending``.

Model parameters from a quiet bitline
   The model took its bitline voltage from the reference column and its wordline delay as the time from the end of EQ to the wordline at 90 % of VDD, 3.2 ns at tt. At the parameters that the read-path deck gives at tt on the extracted core, its equation then gives 44.0 kOhm, against 48.0 kOhm for the transistor slice in a checkerboard row. A cell near the trip conducts within about 1 ns of the end of EQ, long before its wordline reaches 90 %, and its bitline sits 1.5 mV under the reference column's. The model now takes V_BL from a column reading a 50 kOhm cell at the strobe, and T_WORDLINE from that cell's charge, as the integration time that the wordline's rise costs it (1.2 ns at tt). The two agree to 1.0 % at tt.

Mirror ratio from a replica unlike the master
   A copy of the mirror master drawn in the model deck as one w=2 device gave a mirror ratio several per cent above one on the extracted core, where the master and each slice unit are drawn as two fingers of w=1, whose current differs from one w=2 device in the kit's models. The copy is two w=1 devices, as drawn, and gives 0.9998 at tt.

Sense node left high after a blank row at the cold corners
   The model bench on the extracted core found the transistor trip after a blank cell far under the trip after a programmed cell at the cold corners: 36.6 kOhm against 51.4 kOhm at ss_cold and 24.8 kOhm against 45.0 kOhm at fs_cold, where the model gave 50.5 kOhm and 47.8 kOhm (clean-clone run of commit 1fa05ab, model_agreement 37.8 % and 92.4 %). A blank row leaves SN near VDD. The equalise switches were nmos alone, and at fs_cold VP sits near 1.2 V with a 1.98 V gate, so with its source at VP and its body at VSS an lvt nmos is almost off: SN came down only part of the way during EQ and started the next row some hundreds of millivolts above REF (traced on waveforms of the trip deck, which the bench does not print), so a cell in the tens of kilohms read as blank after a blank cell. The 5 kOhm and 500 kOhm cells of the marginal bench read correctly throughout, which is why no earlier row saw it. Each equalise switch now has a pmos beside its nmos, driven from EQB, the same on SN and on REF.

Model's bias wait from a coarse step
   The model bench's bias deck took T_BIAS as the last entry of the first sense core's current into a 1 % band about its final value, with a step ceiling of 0.5 ns. In the clean-clone run of commit ad34925 that gave 0.59 us at ss_cold and 0.26 us to 0.64 us at the crossings, where bias_start gives at most 0.20 us, and the model marked the rows strobed in that time unknown (64 bits at ss_cold) while the transistor macro read every bit (wakeup). The core current crept into the band over a microsecond at that step, and settles within 0.16 us at ss_cold with a ceiling of 0.1 ns (clean-clone run of commit 7bb770c, where the model reads every bit at every corner); starting from a settled power-down, as bias_start does, changed nothing. The deck now runs at 0.1 ns.
