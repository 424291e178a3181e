# Design failures

Each failure met while building the first loop, with its cause and its fix. Figures are schematic figures at tt unless a line says otherwise.

## Oscillator

- **Coil read 0.67 nH, not 2 nH.** The mutual inductance of the two halves was oriented backwards, so the halves cancelled. One half's node order was reversed.
- **Cores did not start with the gate bias at 0.5 V.** The tail node sat at 20 to 40 mV with the mirror in triode, and the pair's gm was below the tank loss. The gate bias is 0.65 V and the pairs are 160 um wide. The bias string was moved to put vb3 at 0.65 V.
- **First runs oscillated at 5.2 GHz.** The device capacitance on the tank nodes had been overestimated. 1.7 pF of fixed MIM was added per node.
- **The two cores locked in phase (0 or 180 degrees).** The second harmonic of both cores' current flows through the shared centre tap and coupled them, and the in-phase coupling devices barely conduct at this amplitude. 55 pF of MOS decoupling on the tap and a weak cross-coupled pair in each core fixed it.
- **The Q-leading mode was stable with a plain cross pair.** It persisted at 2.977 GHz against 3.094 GHz for the right mode. 1.6 kohm gate resistors on the cross pairs make the wrong mode decay, and a full-amplitude wrong start now flips to I leading.
- **Start-up time read up to two cycles late.** The measure took each cycle's end time instead of its peak time. A known-answer unit test caught it.
- **The trim sensitivity is 0.055 degrees per mV of vb2 - vb3, not the reference letter's tenths of a degree.** The first bias string had a 0.6 mV step. The string step is now 9.5 mV, so 0.52 degrees a code holds, and vb2 spans 0.50 to 0.79 V. With the coupling devices alone holding quadrature the sensitivity is 0.195 degrees per mV at tt, and the step is 2.7 mV.
- **The coupling devices never conducted in the first cut.** Their gate-source peak was 1.41 times a 0.28 V single-ended amplitude, below threshold, and a conventional cross pair held quadrature. Each core now has its own centre tap, the amplitude is regulated near 0.5 V single-ended, the coupling devices are 16/0.13 um, and the cross pair works only while seq is high.
- **The tail mirror went into triode at high codes.** From code 10 to 15 the supply rose by only 0.4 mA, and code 15 gave 4.4 mA a tail instead of 7.4 mA, because the 128/0.5 um tail at 57 uA/um could not hold its current with its drain at 0.29 V. The diode and the tails are four times wider at the same ratio.
- **A peak detector on the I tank alone pulled quadrature to -78 to -82 degrees.** Its load set the two cores' free-running frequencies apart. An identical dummy detector on the Q tank brought it back to -89.8 to -90.1 degrees.
- **The ss tank sat too low.** With 43 ohm per centre tap the ss tap was 0.33 V below vdd at about 7 mA, and the core devices reached triode at the swing's peak (190 degrees of conduction). R2 is 26 ohm, which leaves a smaller drop at tt and ff.
- **The gate bias did not set the conduction angle.** With the 160 um pair the channel current conducted for 200 degrees (above 1 % of its peak), and moving the running level from 0.35 to 0.55 V changed nothing, because the current-source tail follows it. Only device size against tail current narrowed it: 640 um devices with 9.6 pF gate capacitors and a 9.6 pF tail capacitor.
- **The peak detector was slow and soft.** With 2 um followers and a bleed that grew with the code it read 0.33 mV per mV of amplitude, and with a 0.6 pF hold it took 45 ns to settle, so the code count overshot. 8 um followers at 100 fF and a 0.3 pF hold with 2 to 6 uA of bleed give 0.7 to 0.8 mV per mV.
- **The tail filter's bypass was too small.** A 2 um switch left the mirror gate tens of ns behind the code count. It is 16 um.
- **A start in the wrong sequence stays Q leading at ff.** The first AC-coupled cross pair (1.6 kohm lag, 4x tail) let a Q-leading start persist at tt and ff, because its coupling capacitor cut the lag. A 4 kohm lag and an 8x tail flipped it within about 50 ns at tt and ss on the core alone, but with the loop's tank loads in the qvco bench tt stays Q leading too. At ff neither a 16x tail, a 6.2 kohm lag nor a drain switch on the coupling devices flipped it. It is listed as qvco-sequence, and a wrong sequence restarts the sequencer from reset.
- **The core devices exceed the kit's 1.6 V between drain and gate at tt and ff.** With the gate swinging 0.9 of the tank, the drain peak meets the gate minimum. The qvco bench's start run reads 1.741 V at ff and 1.589 V at tt, where the gates are still settling from the start-up level (about 1.62 V settled), and the tank reaches 1.651 V to bulk at ff. The off bank-switch nodes, the top varactor gates and the released sequence pairs also pass 1.6 V in scratch runs. A lower gate coupling ratio widens conduction (k of 0.61 would be needed at ff, and ss would leave Class-C), a centre tap about 0.18 V lower at ff takes the core's saturation margin and needs a regulator on the tank, and a lower amplitude code at ff helps little (next entry). It is listed as qvco-overstress.
- **A lower amplitude code at ff did not clear the overstress.** Code 4 for 6 lowered the amplitude only from 0.544 to 0.515 V, so the core's drain-gate peak fell by about 0.05 V, while the coupling factor fell from 0.146 to 0.114. Not kept.
- **The upper half of each band tuned too weakly.** The upper-half Kvco came out 14 % below the lower half at tt (18 % at ss) although a C-V bench of the driven varactor had predicted flat bands, because in the oscillator the effective C-V step sits 50 to 80 mV higher in Vgs and the top group, biased at vdd, cannot move up. The top group is wider (92 um) and the middle tap higher.
- **Kvco flatness spreads between corners.** The varactor taps follow vdd but the window's 0.30 V bottom does not, so the upper-to-lower Kvco ratio is 0.96 to 0.98 at tt but 0.90 in the ss band that serves 2.925 GHz and 1.08 in two ff bands. Taps for the lower groups that do not follow vdd should cut the spread to about a third. It is listed as kvco-flatness.
- **Band readings taken too soon after a bank bit opened.** An opened switch's junction capacitance follows its node, which settles through 39 kohm in 4 to 13 ns, so those bands read a few MHz low. The band runs dwell longer on the steps that close a switch.
- **Kvco depends on the amplitude.** With a fixed 100 uA tail reference the ss tank ran at 0.11 to 0.18 V single-ended, and the large-signal C-V, hence the band shape, followed it. Bands are read at the regulated amplitude.
- **A stronger cross pair flipped the forced wrong start at tt but not at ff.** With the cores started Q leading at the final code and the running bias, a 24 um pair with a 24x tail and a 2.7 kohm lag flipped tt, but ff stayed at +90.0 degrees with the pair carrying 2.6 times the coupling devices' current. With seq low it also moved tt by -3.4 MHz and the coupling factor from 0.172 to 0.166, so it was not kept. A 24x tail on the present pair did not flip tt.
- **A capacitively degenerated cross pair did not give a 90 degree coupling phase.** With its sources split by 200 fF it had no tail headroom at the itail gate level, and its current sat 58 to 71 degrees from the tank voltage in the Q-leading state, so it aided that mode at tt and ff, with the gates at 0.6 vdd too. A 90 degree coupling phase still needs a pair biased as a true transconductor.
- **A start in the wrong sequence flips only while the amplitude is low.** Through the start sequence (start-up level, code counted from 0) a Q-leading start flips before seq falls at every corner, because the coupling devices barely conduct at the start-up amplitude (0.24 to 0.36 V single-ended). At the final code the coupling devices hold either sequence. The sequencer restarts from reset when seqok reads low, which puts the cores back at the start-up level.
- **Scaled varactor taps tilted Kvco with the corner.** Taps at 0.72 and 0.564 of vdd moved each C-V step by about 40 mV with the supply, while the varactors' threshold is nearly the same at every corner (0.39 to 0.41 V). The taps now sit on two moderate-inversion NMOS diodes under one resistor, which follow that threshold. The spread fell from 9.4 % to 7.7 % at tt and from 19.7 % to 16.2 % at ss in the band runs.
- **The varactor gates drew their start-up charge from the taps.** The 12 kohm tap string sagged by 80 mV and was still 31 mV low 140 ns after start-up, so a held band's Kvco spread drifted from -10 % to +3 %. The diode stack runs at 0.11 to 0.18 mA with 2.4 pF on each tap.
- **Kvco tilt still drifts while the band runs read.** With ideal taps the tilt of one held band moves by about 5 points between 20 and 70 ns, and the amplitude keeps growing (1.14 to 1.22 V differential over 20 to 140 ns at tt), so the band runs, read 30 to 109 ns after their start, still see the core settle. 5 kohm on the 92 um group's gate resistors cut the spread to 5.6, 13.0 and 6.5 % (tt, ss, ff) but loaded the tanks enough to push the ss code to 15 of 15, so it was not kept. It stays listed as kvco-flatness.
- **The band drift over temperature was 1.5 times the sizing figure.** make drift, with the code chosen at -40 C and kept, measured -37 to -44 MHz at tt and ff and -25 to -35 MHz at ss from -40 to 125 C, against the 26 MHz that sized the bands. Band 7 at tt, with the bias block replaced by sources and one output group at a time moved from its -40 C to its 125 C value, split the -44.1 MHz into -18.6 MHz from the core with every output held, -22.7 MHz from itail, -1.9 MHz from vb2 and vb3 and -0.4 MHz from the buffer and divider currents. itail rises by 64 % to hold the amplitude as the coil warms (held flat, the amplitude falls to 0.32 V at 125 C and quadrature is lost), so the drift is the core's own at a held amplitude and the bias is right. The varactor taps now fall 1.6 to 2.1 mV/K, which brings the drift to -22.3 MHz at tt, -21.6 MHz at ss and -17.8 MHz at ff.
- **The first temperature-tracking tap sagged when the cores started.** A 480/1 um weak-inversion device with a 20 kohm divider foot gave -20.7 MHz of drift, but vo3 fell 34 mV at the start and was still 27 mV low 40 ns later. A 640/1 um device with a 5 kohm foot sags no more than the diode stack did.
- **Stacks of three or four weak-inversion diodes did not give the tap slope.** The upper diodes' body effect raised the stack (four diodes sat at 1.05 V at tt) and three gave only -288 mV over the range. Not kept.
- **Lower taps at 125 C narrow the ss bands.** The taps sit 94 to 120 mV lower at ss than the diode stack's, so each ss band's low end rises by 12 to 14 MHz and the band is about 12 MHz narrower. With the new drift the rule still fails at ss by 3.1 MHz (band 2) and the ss Kvco spread rises from 15.9 to 18.7 %. The top group's gates stay at vdd, so it does not share the slope.
- **A start forced Q leading through the start sequence stayed Q leading at ff.** With the bias block's stand-ins in the qvco bench it reads +82 deg at the end of the start-up level and +89.9 deg after seq falls, where a scratch run with the earlier bias values had flipped it at about 58 ns. ff has the highest start-up amplitude (0.36 V single-ended), at which the coupling devices already conduct. Since the varactor taps follow temperature the same start flips at ff, late in the count (+80.6 deg at the end of the start-up level), so its margin is small. The forced case at the final code is listed as qvco-sequence.
- **A switch in the coupling devices' drains did not turn them off.** With a 240/0.13 um PMOS from vdd to their shared drains, open while seq is high, the drain node floated at about 0.86 V and the devices kept about half their running current, because a device whose gate swings with the tank conducts in either direction. The forced wrong start at ff stayed at +90.0 deg with and without a 10 pF decap on that node. With the eight devices removed the same case flipped to I leading within 40 ns, so the sequence pairs are strong enough alone. Not kept.
- **Coupling gates cut while seq is high flip every wrong start but weaken the running coupling.** With each tank node driving its two coupling gates through 1 pF and the gates biased through 8 kohm from vss while seq is high and from the centre tap once it falls, a Q-leading start ended I leading at tt and ff, through the start sequence and forced at the final code. With seq low the gates see only about 0.9 of the swing, so the coupling factor fell to 0.062, 0.041 and 0.069 at tt, ss and ff (from 0.097, 0.071 and 0.146), and the gates took 30 to 40 ns to reach their bias after the cross pairs had switched off, during which the ss cores drifted to -75.6 deg. The count also stopped one code early with the coupling devices off, and at ff the amplitude fell from 0.578 to 0.482 V after release, below the comparator's trip. Not kept. A later release of the cross pairs than of the coupling gates, a count after release and a restored coupling strength are still to try.
- **4 pF gate capacitors with the top varactor gates on the centre tap lost Class-C at ss.** On a copy of the core in scratch runs (band 4 mid-window, fixed codes 8, 12 and 6 at tt, ss and ff, 200 ns from the running bias with the bias block in place, the off switches at half supply and the sequence pairs at the diode level), the drain-gate peak fell to 1.61 V at tt but stayed at 1.73 V at ff and the tank at 1.67 V to bulk. At ss the tap sat at 0.93 V, the core devices reached triode at the swing's peak (Vds less Vdsat -0.072 V) and conducted for 181.5 degrees. The bands rose 46 to 57 MHz with the top group's gates off vdd. Not kept. The gate capacitors and the top group's tie wait for the regulated tap.
- **An ideal 1.0 V centre tap cleared the drain-gate peak but not ss.** The same copy with both taps on an ideal 1.0 V source through 2 ohm, and the peak detector's string fed from it so that the trip no longer follows vdd, read a drain-gate peak of 1.53, 1.52 and 1.56 V, the tank at most 1.50 V to bulk and the top varactor gates at most 1.43 V. But ss still reached triode (-0.031 V) and conducted for 184 degrees at code 12 (0.551 V single-ended), and tt kept only +0.024 V. Reading the margins at the three corners, a tap about 0.58 to 0.60 V above vb2, with the amplitude at a fixed trip near 0.53 V, leaves about 0.04 V on both sides at every corner, which a tap near 1.03 V gives. A plain series regulator cannot hold it quietly (see the note Quadrature oscillator, section Voltage window), so the window stays listed as qvco-overstress.
- **The qvco bench stopped on sign-off's netlist.** Its netlist reader refused a subcircuit defined twice, and sign-off's netlist repeats sg13g2_inv_1 for every block that uses it, so the bench failed at every corner in the clean-clone CI run on commit 490fed0, which was stopped. ngspice takes such repeats. The reader now keeps one copy of a repeat with the same text and still fails on two different definitions of one name.
- **The trim sensitivity read settled is 0.35, 1.30 and 0.17 degrees a mV at tt, ss and ff, not 0.195.** A trim bench that starts each code with the gates held at their settled charge (branch trimsettled, not yet merged; band 4 mid-window on the oscillator of commit ab793ef) reads 0.94, 4.0 and 0.44 degrees a code at the 2.7 mV step, and at ss quadrature is lost at 8 codes either side of mid. The 5-bit DAC meets the half-step and range budget at no corner; the step must follow the coupling strength or the coupling at ss must rise. It is to be sized on the regulated oscillator.
- **Held starts pulled the varactor taps.** Forcing the varactor gates at the operating point pulls vo2 and vo3 through the 20 kohm gate resistors (vo3 +24 mV at the start at tt), and offsets referred to the moving taps left the gates wandering 5 to 10 mV in the trim bench's first runs. Starting the taps at their rest level and referring the tap-fed gates to it settled them. The loop bench's held start does not do this yet, which may bear on the ss held-start drift.
- **At ss the cores leave quadrature with seq low and lock in phase.** In scratch check runs of the whole deck at ss (working tree of commit c661400, band 1, code 12, 0.5021 V) the held start came up I leading at -79.8 deg, and the phase then ran to -61.8, -21.9, -0.1 and +2.1 deg in each 20 ns, its distance from quadrature growing about 1.65 times in each 10 ns, while the tank climbed about 2750 ppm with it. Cause not isolated: the sequence pairs' floating sources and the held core gates were ruled out, and the vtune node that both cores share, whose ripple grows from 22 to 68 mV peak to peak as they fall in phase, is the likely path. The earlier in-phase lock through a shared centre tap was cured by separate taps and the cross pairs, which carry no current with seq low. Not fixed (the note Closed loop on transistors, section The held start at ss leaves quadrature).

## Buffers and gm/ID tables

- **gm/ID deck had dead gates.** An off-by-one in the instance index left both devices' gates undriven, so every row was at VGS = 0. The zero-current check caught it.
- **Device operating values did not follow a DC sweep.** `@m[gm]` kept stale values inside the sweep. The table is now made by an alter and op loop.
- **Bench nodes named `in` and `sin` could not be read.** Both clash with ngspice's expression syntax. They were renamed.
- **First quadrature buffer had 62 % duty and a 0.11 V low level at the wire end.** The first inverter's threshold was too high and the driver too weak. The first inverter, second inverter and driver were resized, which gives 49.6 % duty.
- **Multi-finger devices first carried one-finger junction areas.** Every as, ad, ps and pd was recomputed with the kit's finger formula.

## Divider path and modulator

- **`.param nint` read as 0.** `nint` is an ngspice built-in function. The parameter is `nint_word`.
- **"Timestep too small" on the supply branch.** XSPICE events through dac_bridge force tiny steps, and with standard cells on an ideal rail the solver failed. The benches now give the rail a package resistance and decoupling.
- **p stayed at 0 with `irreversible=0` on d_cosim.** The model is then never stepped. d_cosim keeps its default.
- **vlnggen wrote a hidden `.so`.** It names its output after a `.v` source, and the sources are `.sv`. The make recipe renames it.
- **wrdata rows repeated a time.** XSPICE breakpoints give equal times at print precision. The reader accepts equal times and rejects only a step back.
- **Odd moduli counted two more at ss.** The CML-to-CMOS stage was biased at its own trip point by a 42 kohm feedback resistor, so its bias followed the duty of its input, and in the cycle after a swallow the clock to the first TSPC cell was lost. A scratch run of one case of the count bench (3.075 GHz, 0.47 V, before the supply ramp was added) on that stage counted 23, 25, 27 and 29 for 21, 23, 25 and 27 at ss (8 errors in 19 periods) and was right at tt. The stage is now biased from a replica inverter through 107 kohm.
- **The replica-biased stage stopped at ss and -40 C with 1.14 V.** With the first gain stage at 1/2 um and 24 fF of coupling, the input swing of 0.33 V left op1 between 0.41 and 1.11 V and the TSPC clock below 0.39 V, so out gave a single edge. A 2/4 um gain stage with 37 fF of coupling counts right. Tried and not kept: 47 fF of coupling on the 1/2 um stage (still one edge), a second AC coupling between the two inverters biased from the same replica (periods of 40 to 99 cycles), and 24 fF on the 2/4 um stage (33 and 39 cycles for 21, 23 and 25 at ss and -40 C, and 27 for one 25 at ss).
- **A runt on Q1 before the swallow at ss, 125 C.** With the replica bias, ss at 3.075 GHz and 0.60 V still counted 27 for one 25 and 29 for one 27 (count_errors 2, `signoff sim signoff/bitquadsynth.toml mmd --corner ss` on the working tree after commit dfb625f, 8.8 CPU-minutes). The swallow enable from the second cell is a CMOS level that arrives at any phase of the input clock, and its falling edge landed inside master 2's transparent phase. Q1's high half before the swallow then reached 0.17 V of differential swing against 0.38 V, and the CML-to-CMOS output fell only to 0.50 V. mcb now passes a CML latch transparent while ckn is high, so it changes only while master 2 holds.
- **The count bench's operating point did not converge at ss and -40 C.** With the replica inverters and every latch at a trip point, gmin and source stepping failed. The bench ramps the supply, ibias and the tank level from zero in 2 ns, and the run carries 30 ns for the divider's start, which took 24 ns at ss and -40 C.
- **The divider lost edges at ss, -40 C and 1.14 V on the bias block's own current.** iqbuf, idiv and idum were 100 uA copies of the beta multiplier, whose current goes as one over mobility times rppd squared, so idiv fell to 63 uA there (and rose to 148 uA at ff, 125 C). The count bench fed an ideal 100 uA and counted right. With the bias block's operating point in the bench, `signoff sim signoff/bitquadsynth.toml mmd --corner ss --at temp=-40` on the blocks of commit 497759c, with the bench that reads the bias block's current, counted 24 errors in 60 periods: at 0.47 V odd moduli counted 25 to 85 for 21 to 27, and at 3.075 GHz the divider stopped after modulus 23. Scratch runs of the 3.075 GHz, 0.47 V case on those blocks with ideal sources (not kept) counted right from 95 uA up and failed at 90 uA (one 23 counted 27) and 80 uA (six errors). The three outputs now come from the pump reference's bandgap, a bandgap voltage over rppd, which gives idiv 114 to 156 uA over the corners and crossings.
- **With the bandgap's current the swallow failed at ss and -40 C with bcs passives.** `make mmd_count CORNER=ss TEMP=-40 SUPPLY=1.14 PASSIVES=bcs` counted 10 errors at 3.075 GHz and 0.47 V with 138 uA, where wcs passives at 114 uA counted right. The first cell's latch swing follows the clock's peak drive on its tails more than ibias, so it fell with the bcs loads. In scratch runs of that case the first cell with 2.4 kohm loads and tails at 0.75 of ibias failed at 138 and 160 uA and counted right at 200 uA, 2.9 kohm loads alone failed at 115 uA and at 0.42 V of amplitude, and tails at ibias alone failed at 115 uA. Both together count right at 100 uA and at 0.42 V, and are the cell now.
- **The first cut of the bandgap's mirror lost 8 % at ss and -40 C.** With 25 kohm between the PMOS diode's gates, the NMOS copy's drain sat 0.19 V below its diode and sank 8.6 % less than the DAC units gave it. 12 kohm leaves up to 4 %.

## Phase detector, pump and filter

- **PFD reset pulse was 855 ps.** A weak inverter and 75 fF in a reset loop that is already five gates long. The reset gates are driven straight from nand(nand(up, dn), en), which gives about 200 ps.
- **Locked lead 0.72 ns instead of about 0.79 ns.** upb came one inverter after up (43 ps of steering skew), and switching kicked vbp by 16 mV. Matching pass gates on up and dn and 0.5 pF on each cascode gate bring the kick to 2.4 mV and the lead to 0.748 ns.
- **The replica loop rang near 10 MHz.** Extra capacitance on vbp pulled its second pole below the Miller crossover. A 2 pF Miller capacitor with a 1.8 kohm nulling resistor leaves about 30 % overshoot.
- **The hold switch was nearly a fifth of R3 at ss.** The 10 um NMOS read 953, 1497 and 528 ohm from vmid at tt, ss and ff, because at ss its gate drive is vmid less a threshold raised by body effect. The bench had also forced vtune to 0.61 V whatever the corner's vmid, and so read 230 ohm at ss and -416 ohm at ff. The switch is now 30 um wide in 10 fingers (321, 504 and 179 ohm), read 10 mV either side of the bias block's vmid.
- **The filter alone drops to 55.0 degrees at ss.** With the plan's loop gain held fixed, the ss rppd and cap_cmim values lengthen every time constant by about 22 %, and +30 % of gain leaves 55.0 degrees against 59.2 at tt. Not changed, because the pump reference matched to R1 removes the rppd part of the gain, and the stacked budget keeps 59.3 degrees or more at ss.
- **One pump-code table holds Icp R1 Kvco only to -10.3 % at ss.** At 3.075 GHz, ss band 1 locks at 0.640 V in its upper half, where Kvco is 198 MHz/V against the 218 MHz/V that the cube law gives for its count, and code 5 leaves Icp R1 Kvco 10.3 % below the target (make budget CORNER=ss, loop formula, planned Icp). At the same count ss Kvco is about 10 % below tt and ff, and one table serves every corner. Not fixed. The budget's -3 dB point there is 1.256 MHz, inside the row, and the case stands as pump-code-spread.
- **Up fell short of down at the top of the window at ss.** With iref at 50 uA, up was 143.2 uA against 148.8 uA down at 0.84 V (-3.85 %) and 131.9 against 148.9 uA at 0.90 V (-12.1 %). The replica amplifier's NMOS and PMOS pairs each drove vbp from their own mirror load, and near the top of the window only the NMOS pair conducts, so vbp could not fall below its tail node plus a saturation voltage (0.477 V), above the gate level that the up source needs at ss. Both pairs now fold through mirrors onto one PMOS and one NMOS output device, which take vbp to within 11 to 42 mV of either rail, and the worst mismatch over the window is 0.20 % at ss (0.31 % at ff and 125 C with 1.14 V).
- **The down switch starved the down source at 240 uA.** At ss with 80 uA of iref the 3.6 um NMOS steering switch dropped 0.28 V with out at 0.57 V, the down cascode lost its headroom, and the down current fell 4.4 % below three times iref (Icp 185 uA at 0.30 V against 207 uA at 0.60 V at code 15). The switches are 10.8 um (NMOS) and 14.4 um (PMOS), with the replica's always-on switches a third of them, and the ratio now falls 1.9 % from 30 to 80 uA.
- **At ss the PFD raised up with no reference edge.** The settling run released the PFD at 10 ps while its reference source rested at mid supply, and the buffer left ref at 0.67 V (0.81 V at ff, 125 C and 1.14 V), where the ref flip-flop's clock PMOS and evaluate NMOS both conduct, so it set by itself at 3.12 ns and held up high for 6.3 ns. Released after one clean reference cycle, half a period before the counted edge, the PFD gives a first period equal to the next at every corner and crossing, and the pfd bench now checks this.
- **A reference resting at mid supply set the PFD, the sequencer's release started with a divider period of DN, and a stopped reference held DN high.** The first refbuf squared with an inverter of the self-biased one's own P/N ratio, so a stopped input left ref between the rails (0.69 V at ss, 0.95 V at tt). The first PFD took en as it came. In benches/pfd_cases.sp on the netlists of commit c78a6d3 the resting reference held UP or DN high for 43 to 69 ns of a 76 ns run at every corner and crossing, en raised 0.3 ns after a rising reference edge held DN high for 10.2 to 10.6 ns in the first period, and a reference stopped with the divider running held DN high to the end of the run with nothing to flag it (pump and filter alone with DN held leave the window in 14 to 18 ns). The squaring inverter now has three times the P/N ratio, so a stopped input leaves ref low, the PFD takes en on the falling edge of ref, and a guard of two divider-clocked flip-flops holds both outputs low and sets refloss at the third divider edge without a reference edge (Reference buffer, PFD, charge pump and loop filter, section Rest, release and a lost reference).
- **The guard tripped in lock at ss.** Its first clear was a pulse of one short delay cell (about 180 ps at ss), shorter than the count flip-flops' reset to output (about 380 ps there). A divider edge 0.6 ns after the reference edge, the locked lead at ss, then clocked the flip-flops while their outputs still showed the count before the clear, so the count rose by one each cycle and the guard tripped at 31 ns with the reference running (benches/pfd_cases.sp at ss, on the working tree before the fix). Two longer delay cells give a clear of 0.5 ns (ff) to 1 ns (ss), longer than the reset to output, so an edge inside it is not counted and the count starts from zero after it.
- **The settling run started 33.5 ps from the locked lead at ss, against 40 to 60 ps.** The held run, which gives each cycle's buffer delay, had no PFD on ref, and the guarded PFD loads ref with an inverter, two delay cells and a NAND besides its flip-flop, so refbuf's delay in the settling run was about 14 ps longer and cycle 0's edge came that much late (`make lock CORNER=ss` on commit 75b6e6a, 65.5 CPU-minutes; the ten cycles passed). The first attempt blamed the buffer's drift after its input leaves mid supply (443 to 456 ps over the held run's first 15 cycles at ss) and made the held run pass the settling run's two clean cycles first. That gained 2 ps: the clean-clone CI run on commit 63f757c read +35.4 ps at ss and +39.9 ps at tt (+42.6 ps at ff). The held deck now carries the PFD, disabled, as refbuf's load. A scratch copy of that CI run's held deck at ss with the PFD added read 460.0 ps of delay at cycle 0 against the settling run's 461.3 ps, where it read 446.5 ps without it.
- **The filter sized for 0.6 pF on vtune lost its margin.** The running oscillator holds 1.4 to 3.2 pF on vtune, so with C2 5.5 pF, R3 8 kohm and C3 1.5 pF the last pole fell and the budget kept 54.4, 53.8 and 55.2 degrees at tt, ss and ff. C2 4.5 pF, R3 5 kohm and C3 1.0 pF bring every row to 60.5 degrees or more, at about 7 dB more reference spur by hand.
- **The varactor's operating-point capacitances were unusable.** PSP's cdd, cds, csd and css of the rfmode varactor (the NQS model) read 36 aF with the gate 0.2 V above vtune, where an AC run of the same device gives 0.13 pF, so C(vtune) could not be read from the devices' outputs in the oscillator's own run. Copies of the varactors driven by the recorded gate waveforms now give the charge.
- **A held-gate capacitance averaged over the swing read high.** The first method averaged an AC table of each varactor copy, gate held, over its recorded gate swing at each vtune, and gave 1.73 pF at 0.80 V and tt where a direct vtune step read 1.59 pF once the gates had settled. The tank amplitude rises with vtune at a fixed code (0.507 to 0.575 V over the window) and the varactor charge follows it, which a fixed-swing average leaves out. The method now replays the recorded waveforms at every point and takes the slope of the charge (1.65 pF there).
- **A direct vtune step gave no settled figure.** After a 20 mV step the charge rose with the gates' time constants and then kept drifting by about 0.65 pF a microsecond (up at 0.60 V, down at 0.80 V) until the end of the 230 ns runs, and its source was not found. The step serves as a check between 60 and 110 ns, and the budget is shown to hold with C(vtune) scaled by 0.85 and 1.15.

## Bias and quadrature detector

- **The standard XOR cell was too slow.** `sg13g2_xor2_1` does not swing fully at 6 GHz, and its mean moved about 5 times the ideal slope with a large offset. Pass-gate XORs driven by full-swing complementary buffers replace it.
- **The input buffers did not swing fully at 3 GHz.** Two more inverters (`inv_1`, then `inv_2`) follow the self-biased one.
- **An input buffer stuck high.** An NMOS-only feedback device rectified the 3 GHz swing. A transmission gate replaces it.
- **`.ic` on the detector filters had no effect with `uic`.** The cap_cmim internal node started at 0 V and pulled them down through its 55 mohm. The bench runs without `uic`.
- **The charge-pump reference amplifier had positive feedback.** The pair's drains were swapped. Its 8 mV offset fell to about 1 mV with 4 um long load devices.
- **The pump reference followed the supply.** vdd/4 across an rppd made Icp R1 move 1 % for each 1 % of supply. A current-mode bandgap (pnpMPA diodes, rb and ra of rppd) takes it to 0.008 to 0.083 % for 1 % at the three corners.
- **The bandgap amplifier's first load left 7 to 22 mV of offset.** Its 2/2 um PMOS mirror load needed 0.7 V of gate voltage, so the pair's drains sat only 0.1 V above its tail, and Icp moved 5 % from -40 to 125 C at tt. A load at the DAC units' current density puts its diode at vgcp, and the offset is under 2.4 mV.
- **The bandgap amplifier ran out of room at 1.08 V, ss and -40 C.** With 4/2 um mirror units vgcp fell to 0.50 V, 0.05 V above the pair's tail, and the offset grew to 7 mV. 8/2 um units hold it at 1.5 mV there.
- **Window decisions were wrong in the detector bench.** vtune was driven through 10 kohm into 1.4 pF and fell short of each level. It is driven through 1 kohm.
- **The tail code came out 4.4 % high.** Copies of the reference's 2 um-finger device gave 83.5 uA at code 0, because the reference carries 10.44 uA and the existing 100 uA outputs come out right only through their 4 um fingers. Units of one 4 um finger give -0.1 % at tt.
- **The first vb2 and vb3 buffers were too weak.** A two-stage buffer of 0.5 to 1 um devices moved 2.9 and 3.6 mV for 20 uA, with a first-stage gain of about 18. A folded-cascode first stage with a 4 um mirror and an NMOS output stage moves 0.89 mV at worst (ss).
- **Class-AB kicks upset the whole bias block.** Biased from vbn through 100 kohm, the output device moved vbn by 14 mV on each run toggle and every output for about 200 ns. It has its own diode (vbsp) now.
- **The string was slow and the followers' offset large.** At 5 uA with NMOS pass gates the taps took 50 ns to move 200 mV, and NMOS-only gates lacked drive at the top taps at ss. 10 uA and transmission gates fixed it. A 10/0.5 um input pair gave 4.9 mV of offset spread, 20/1 um gives 3.3 mV.
- **No room for the running level.** The 1/1 um diode sat at 0.425 V, above the lowest running tap. A 4/1 um two-finger diode sits at 0.365 V.
- **vb2 and vb3 settle in 90 to 135 ns after run toggles, not tens of ns.** The core's 10 kohm into 10.5 pF gate networks draw 40 uA at the edge and need about 110 ns themselves, so the sequencer waits about 150 ns at the running bias before it releases seq.
- **vb2 and vb3 read 3 to 11 mV low 50 ns after seq fell.** A bias-block deck with RC gate loads and the code count reproduced the shift without an oscillator, so the cores' swing was not the cause. Each code step switched a tail-code cascode gate between vbpc and vdd and kicked vbpo by up to 20 mV, which left the string taps 2.6 mV low at tt and 6.2 mV low at ss 60 ns after the last step, and the followers lagged by another 2.5 to 5.5 mV. The followers now run at 80 uA with short output devices (27 ohm at 1 MHz against 204), and the code bits are steered behind cascodes whose gates stay on vbpc.
- **Larger followers on the shared bias rails disturbed the string.** A 40 uA tail on vbn kicked it by 2.7 mV when run toggled. The followers' tails take their bias from a decoupled diode of their own, and the fold sources from vbsp.
- **The followers' 40 uA tail lost its headroom at the lowest tap.** At 8/1 um it was 123 mV short of saturation at ss with trim 0. 32/1 um restores the earlier margin.
- **The tail code step is not 10 uA off tt.** The bias block gives 189.7 uA at code 11 at tt but 233.0 uA at code 14 at ss (+6 %) and 153.1 uA at code 7 at ff (+2 %), because the step follows the reference current. The qvco bench's itail stand-in uses the unit that the start run measured.
- **The detector's input buffers did not switch at ss with 0.4 V of swing.** The self-biased inverter sat above inv_1's threshold and 3 fF of coupling gave too little gain at 3 GHz and 125 C. A 0.9 um PMOS to match inv_1's ratio, 6 fF of coupling and a second inv_1 give full swing. The buffers are now non-inverting, which the XOR outputs do not see.
- **The Q-leading state of the sequence check breaks first at large error.** Its flip-flops sample a low level that must rise through two stacked 0.6 um PMOS, so it holds to 40 degrees of quadrature error at ss and 0.4 V, not beyond.

## Loop and model

- **Trap integration slows a resonator.** An ideal 3.00 GHz LC tank ran 1314 ppm slow at 50 steps a cycle and 81 ppm slow at 200. The oscillator model integrates its phase, and the loop bench takes the tuning point at the loop run's own time step.
- **The OSDI oscillator phase had no operating point.** The model runs start with `uic` and `.ic` on the phase and the filter.
- **The open-loop pre-run droops.** The 15 uA sink pulls vtune down 53 mV in 47 ns while the PFD is disabled. Only the first kept divider edge is taken from the pre-run, and the rest are predicted from the modulator's sequence.
- **A start 100 ps from the locked lead does not settle in 25 cycles.** The model gives +333 ppm (start 100 ps early) and -228 ppm (100 ps late) over cycles 25 to 35, against the 100 ppm of the lock row. The start offset decays with a time constant of about 25 reference cycles (the 0.9 MHz crossover), and the window error is about 3 ppm for each ps of start offset. Over cycles 50 to 60 the late start reads -43 ppm (model, `make model-long MODEL_OFFSET=-100`). Lock is therefore read over cycles 50 to 60, with the 300 ps step at cycle 60, and the loop starts 100 ps late.
- **The qvco bench with every loop load cost 11 to 14 CPU-seconds a nanosecond.** The bias block (236 devices, most of them the trim tree), the detector's flip-flops and the divider's TSPC cells are evaluated at every step, and the step follows the CMOS edges, not the 6 ps limit. The bench now loads the tanks without the divider's TSPC cells, which do not load a tank, and after the start run replaces the bias block with sources at the outputs it measured, about 5 CPU-seconds a nanosecond.
- **The whole deck's operating point failed at the running gate bias.** With run high from the start, gmin and source stepping both failed in the tuning deck (the oscillator with the divider's TSPC cells and the bias block). At the start-up bias it converges, so the tuning and loop decks start there with 2 ns of drive in the I-leading sequence and move to the running bias at 20 ns.
- **A core started at the running bias did not oscillate at code 0.** The first amplitude search started from the operating point at the running bias and only found amphi high at code 15 at tt. The search now starts from rest at the start-up level, as the sequencer does, and counts from the running bias on (code 11 at tt).
- **CI's loop run went past the 120-minute limit.** With the present blocks the whole deck ran at about 20 CPU-seconds a nanosecond beside the qvco bench, three times the first loop's rate, and the 15-cycle pre-run alone took over 40 CPU-minutes, so the clean-clone CI run, on course for about two hours, was stopped after 75 minutes with the loop bench still in its pre-run. The cross pair is now released at 30 ns, the pre-run is ten cycles from 40 ns, and CI's main run three cycles with power read over them. Why the whole deck got three times slower is not found.
- **CI's loop bench stopped at the modulus alignment.** With cycle 0 moved past the cross pair's release, the pre-run's first kept divider edge is the sixth, but the search for the measured moduli [23, 26, 24, 23, 26] in the modulator's sequence still only looked at the first 12 alignments, and the match sat at the 13th. The search now runs to 12 cycles past the first kept edge (test_moduli_found_past_the_dropped_edges). The clean-clone CI run on commit 0caea3a ended SIGNOFF FAIL on this, after 55 minutes. The pattern search was later removed, and the moduli now follow from the modulator's count since its reset (design review, row 70).
- **The transistor loop was slow in ngspice.** With the sparse solver a 6 ns slice of the loaded oscillator took 72 s of CPU, 47 s with KLU. The loop decks' transients use KLU (no .noise analysis runs in them).
- **lock_tt missed on transistors: 291 ppm over cycles 50 to 60 at tt.** The run started 96 ps late as planned, but the oscillator ran about 850 ppm fast for the first 15 cycles and vtune fell from the 0.626 V preset to 0.579 V by cycle 56 while the phase error grew to -300 ps. So at the same vtune the oscillator in the loop runs about 7 MHz faster than in the 36 ns tuning run that set the preset. A 160 ns run of the same tuning deck held at 0.626 V (a one-off script, not kept) shows why: vb2 rises from its 0.647 V operating point to 0.697 V within about 40 ns once the cores oscillate, because the trim string's tap cannot hold the Class-C gate bias against the gates' swing, and the varactor bias nodes keep settling after that (v1ip falls from 1.29 to 1.20 V over 150 ns). The frequency at 0.626 V is 3.0498 GHz at 20 ns, 3.0488 GHz at 40 ns and still rising at 3.0508 GHz at 150 ns, against 3.0464 GHz intended. The fix is at the cause: a low-impedance vb2 and vb3 (a buffer after the string, which the trim also needs, since a 50 mV shift dwarfs its 9.5 mV step) and shorter varactor bias time constants, then a tuning run long enough to see the settled oscillator. The run is CI's `signoff run` of the loop bench at tt, 76 CPU-minutes. lock_tt stays pending with this figure.
- **A plain start at the running bias drifts by thousands of ppm.** Started from the operating point at the running bias with seq low (whole deck, tt, vtune 0.646 V), the core gates sat 77 to 95 mV below vb2, the varactor gates 50 to 85 mV below their bias nodes and the tail mirror's filter 20 mV high once the tanks swung, because each node's charge was set for a tank at rest. The frequency fell from +7421 to +1613 ppm over the probe run's four divider periods. Holding the 17 nodes at their operating point less the offsets that an 8 ns start run measures (the running start in the ten cycles in lock) fixed it.
- **lock_tt missed with the held start: 1966 ppm over the ten cycles at tt.** Started at the running bias with the 17 slow nodes held and the filter retuned by the probe, the oscillator still rose by about 250 ppm a reference cycle for eight cycles and levelled off near +2400 ppm, while vtune fell 8 mV and then held; count_errors read 0 and correction_ratio 1.027. The plain start read 969 ppm, falling through the window. A start run from the held values showed the cause: a held node moves its own offset by 1.0 to 1.6 times the step, so the single step overshot and left the core gates about 45 mV and the v1 taps about 38 mV high, and the oscillator climbed as they relaxed. The start now takes a second, held start run and holds each node where the line through the two runs crosses zero, which left the gates within 3.2 mV; the lock run with it has not been run. lock_tt stays pending with this figure.
- **The whole deck's operating point failed at ff.** The first start run at ff stopped before its first point, after gmin stepping, source stepping and the transient operating point had all failed and ngspice named the bandgap's xqa, although the bias block alone has one operating point there and a dc sweep of run from low to high reaches the whole deck's point smoothly (vb2 0.4062 V). The solve from scratch failed on the bench's 3 mA tank drive, which was already on at t = 0 and so entered the operating point, and on the divider's dc point (the sweep without the divider converges in 3 CPU-seconds). The drive now starts after t = 0, and every whole-deck run of a band takes the band's operating point as .nodeset. The sweep's own start at run low still needed source stepping and hung in one of eight settings tried (ff, band 2, amplitude code 15, vtune 0.6 V), and how the operating point is found now is in the last three notes of this section.
- **The probe run was too short at ss.** Four and a half reference cycles held only three whole divider periods at ss (first edge at 3.48 ns, the fourth kept edge past 36 ns). The probe is now five cycles.
- **Offsets read late took back too little.** The first start run read the offsets over 8 to 16 ns, by when the varactor gates (22 to 46 ns) had recovered about half of theirs (v3ip -56 mV at 3 ns, -28 mV at 13 ns). The offsets are now read over 3 to 7 ns, once the amplitude has settled. The run with the late window was stopped after its start run and not kept.
- **A settled run of the oscillator alone was too costly and would not give the charge.** A 240 ns run of the oscillator with the loop's loads and the bias block through the start sequence, as a source of `.ic` values, runs at about 12 CPU-seconds a nanosecond, so about 48 CPU-minutes a corner. Its means would not serve anyway: a core gate's settled mean is vb2, which the operating point already gives, and the error is in the node's charge. The run was stopped and not kept.
- **The oscillator deck's operating point went wrong at the running bias.** With run high from the start and the bias block in place, the oscillator with the loop's loads converged with vb2 at 0.649 V, the start-up level, and vb2 fell to 0.43 V only between 24 and 40 ns; with a diode on the pump's reference current it did not converge. The whole deck converges at the running bias (vb2 0.4297 V), so the start run uses the whole deck.
- **The loop bench printed the signed frequency error.** signoff judges a lone maximum on the figure as printed, so a large negative error would read as met. freq_error_ppm is now the magnitude, and the signed value is printed beside it as freq_error_signed_ppm.
- **The behavioural loop stopped starting.** After the bias block gained its idum output, the model loop left that current source unloaded and the pre-run failed with "timestep too small". A stand-in load fixed that, but the run still stopped: with `uic` the internal nodes of the loop filter's kit capacitors start at 0 V, so vtune started near 0 V instead of the preset. The oscillator model now has an operating point (its phase node has a small leak and runs only once its run input is high), so the decks drop `uic` and .ic sets the filter through the operating point. `make model CORNER=tt` runs its 70 cycles again (29 s of CPU).
- **A band run read a half-written cell netlist.** Every deck rewrote its run folder's cells.spice, so with three band runs started at once one ngspice read the file while another thread had just truncated it and stopped on an unmatched .subckt. The shared includes are now replaced whole, and only when their text changes.
- **ngspice runs had a wall-clock limit.** Each run was stopped after 60 to 120 minutes of wall time, so a slow or shared machine could fail a run that a faster one passed. Runs are now bounded by their stop time and step alone.
- **The settling run's PFD started with a flip-flop set.** With the PFD enabled through the operating point and the reference buffer resting at mid supply, the pump charged cp from 0.646 to 0.750 V in the first 5 ns, and the loop phase error reached -388 ps at cycle 12 and 323 ps over cycles 30 to 40 (a trial settling run at tt with planned pump figures, not kept). The PFD is now held in reset through the operating point and released at t = 0.
- **The settled tuning run is not settled at 240 ns.** At 0.45 V the loaded oscillator at tt read 2.985362 GHz 100 ns after the running bias, 2.993277 GHz at 170 ns and 2.997462 GHz at 240 ns, so it still moved 1398 ppm over the last 70 ns (bqs.settle, tuning run in build/settle/tune-tt, 40 CPU-minutes). At ss it moved 2406 ppm over the same 70 ns. The gate bias settles with a time constant of about 110 ns, so 200 ns after the running bias leaves more than a tenth of its step. The settling run and the model both use this fit, so the comparison is unaffected, but the fitted band is some 1000 ppm below the settled oscillator.
- **The held run with the whole loop cost minutes.** The first held run carried the transistor bias block, pump and PFD although vtune was held, and ran over 3 CPU-minutes before it was stopped. It now holds only the reference buffer, the behavioural oscillator and divider and the modulator (about 40 CPU-seconds).

- **The settling run's lock window first took in the step.** The 50 ps check read the loop phase error of cycles 30 to 40, and the reference edge of cycle 40 already carries the 300 ps step, so the first tt settling run stopped at 288.1 ps. The check now reads cycles 30 to 39, and a test puts the step at cycle 40 to hold it there.
- **The settling run costs about 26 CPU-minutes at tt, not a few.** With the transistor bias block, pump, PFD and reference buffer at the loop's 6.6 ps step, 101 reference cycles ran at about 1.8 CPU-seconds a nanosecond against 0.05 for the held run without them. KLU was tried on an 80 ns slice and took 164 s (2.0 s a nanosecond), so it gave nothing here; it is kept only because the loop decks use it. Not solved: the fit and the two runs together take about 76 CPU-minutes at tt against 35.
- **CI's ten cycles in lock stopped at the probe run.** In the clean-clone CI run on commit 10f2d1e the tuning point at tt came out at 0.768 V (band 2), and the probe run from the held start read divider periods of 23.678, 24.744 and 23.758 target cycles, so the oscillator ran about 1 % fast (+11372 ppm once counted on the tank) and the probe, which inferred each count from the target frequency, stopped the bench, and power at tt went unjudged (SIGNOFF FAIL after 50 minutes). The probe now counts each period's oscillator cycles on the tank, so a large error is measured and retuned rather than fatal (test_probe_periods_count_on_the_tank_a_percent_off_target). Why the oscillator in the whole deck runs 1 % above its tuning run at 0.768 V is not found; the tuning run is unsettled (see the entry above on the settled tuning run) and the held start may move the varactor gates.
- **The check run read divider periods, not the tank.** The first whole-deck tuning point at tt put band 2 at 0.6244 V, where the check run read -258 ppm from whole counts over the divider edges' span, but the tank itself ran -1665 ppm over the same span: the divider's edges drifted about 33 ps against the tank over the three kept periods (counts of 23.93, 24.99 and 23.98 tank cycles). The ten cycles started there ran -1490 to -1985 ppm. Tuning and check runs now count the tank's cycles between the first and last kept edge, interpolated between its crossings (test_probe_periods_read_the_tank_while_the_divider_delay_drifts), and the point moved to 0.6444 V, where the check reads +30.7 ppm.
- **The settling run started off its own fitted oscillator.** Started at the check point (0.6244 V, where its fitted oscillator sat 258 ppm slow) rather than at the fit's root, the settling run still carried 77.5 ps of loop phase error over cycles 50 to 60 against the bench's 50 ps check, though its frequency error there was +33.9 ppm. The settling run now starts at the fitted oscillator's root.
- **A single secant missed by 258 ppm at tt.** Points 0.12 V apart straddle the varactors' C-V steps, so the line through them misses by the curve's bow (250 MHz/V^2 in that fit). A check run more than 100 ppm off is now followed by one more at the root of the quadratic through the three nearest points, and the 300 ppm gate reads the last.
- **The bench's hold source had the filter hold's name.** The source that holds the pump output until the PFD's release was named vhold, as is the filter's own hold control, and ngspice stopped the start run on the duplicate device. It is now vbench_hold, and a test checks the deck for repeated element names.
- **The held start still drifts about 14 ppm a nanosecond.** At tt and 0.6244 V the open whole deck with its slow nodes held ran -1436, -1520, -1650 and -1808 ppm over 6 ns windows from 3, 10, 20 and 30 ns, while the v2 varactor taps moved from +0.8 to -7.2 mV off their bias node and every other held node stayed within about 3.5 mV (a scratch run of the bench's deck, 3.6 CPU-minutes). The ten cycles in lock at tt then read -406 ppm on the outputs (the stretch row lock_cycles_freq), their error falling from +211 to -592 ppm by cycle. The cause is not found. The count and correction rows are not affected.
- **At ss the tuning point does not pass its 300 ppm gate, because the held start is not settled.** The loop bench at ss (band 1, code 12) read -7993 ppm at 0.4421 V and +1161 ppm at 0.5621 V, then +1049.6 ppm at the secant's 0.5468 V and -1047.8 ppm at the quadratic's 0.5180 V, and stopped on the gate (`signoff sim ... loop --corner ss` on commit 1074f10; the run on 2a632cc before it read the same two points and stopped because its five-cycle check held only three whole divider periods). With the filter resized, the clean-clone CI run on commit 5f3711e read -6787 and +2467 ppm at the same points, +842.1 ppm at the secant's 0.5301 V and -307.6 ppm at the quadratic's 0.5170 V, and stopped on the gate again. Within each run the tank climbs about 100 ppm a nanosecond (the check at 0.5180 V read -3541, -2486, -891 and -221 ppm over 6 ns windows from 3, 15, 27 and 39 ns). A scratch run of the same deck with the slow nodes saved showed vb2 itself, which is not held, rising 6 mV in the first 10 ns and the varactor taps wandering 5 to 10 mV off their bias nodes, with the frequency still moving about 10 ppm a nanosecond at 40 ns. A better-settled start at ss (the offsets read later, or a third start run) is the next step; the ss loop rows stay pending.
- **Holding more nodes did not settle the ss start.** Scratch runs of the held start at ss (band 1, 0.517 V, 32 ns each) showed vo3 pulled 26 mV by the held taps in the operating point and recovering over 20 ns, the bank switches' nodes 45 to 70 mV and the amplitude detector's gates 16 to 24 mV off their bias nodes, and the detector's hold node still charging. Holding vo2 and vo3 at the free start's operating point, then the bank nodes of bits 1 and 2, then the detector's gates, pdb and rfg, and a guess at the detector's hold nodes each left the climb of about 3500 ppm over 25 ns unchanged within 50 ppm, so none of them is the cause and none was kept. The tuning and check runs were made equal in length and read from the fourth divider edge instead, and the check at ss read -121.0 and then +76.4 ppm (the loop bench at ss on the working tree of commit dc5bb81).
- **Two close checks made a steep fit at ss.** The quadratic through the three points nearest the tuning point took both checks, 1.5 mV apart, and gave 414 MHz/V and -3563 MHz/V^2 where the two tuning points' span gives 255 MHz/V. The fit now goes through both tuning points and the last check.
- **The ss tuning point moved 41 mV with the start's drive.** With the tanks' drive on at t = 0, and so inside the operating point, the held start at ss put gip and gin 16 mV apart, the tuning runs read -6198 and +3803 ppm at 0.4421 and 0.5621 V and the check passed at 0.5179 V. With the drive starting after t = 0, as the bounded operating point search needs, the gates start within 0.2 mV of each other and the same runs read -9379 and +230 ppm, so the check passed at 0.5592 V (clean-clone CI run on commit df6b007), while tt and ff moved by under 350 ppm. The whole deck's frequency 25 to 48 ns after the start therefore still depends on the start by about 3500 ppm at ss, and the ten cycles started there read 1932 ppm. The settled frequency is not known; the slow gate settling (design review, row 42) is the likely cause, and its repair is part of the oscillator's repairs.
- **The lead deck's operating point failed at tt.** In the clean-clone CI run on commit df6b007 the locked-lead deck (reference buffer, PFD, pump and bias) at 0.6476 V failed gmin stepping, source stepping and the transient operating point on the bias block's PNP, where 0.6460 and 0.6490 V had converged, and the loop bench stopped at tt. With the whole deck's counts (itl1 400, itl2 200) source stepping completes, so the lead deck and the settling run's decks now take the same bounded search.
- **The whole deck's operating point does not converge at ff.** At ff and -40 C the first start run stopped before its first time point on the bias block's PNP (`signoff sim ... loop --corner ff` on commit 2a632cc), with or without the bench's hold switch, with rshunt 1e12 and with more gmin and source steps. Trial decks showed that the bias block alone has one operating point there, that the tanks' drive was on at t = 0 and so entered the operating point, and that the divider and the detector's output latch (which has three dc solutions) make the solve from scratch fail; a dc sweep of run from low to high reaches the running point, and that point as .nodeset converged in 7 of 8 settings, but one hung in its own operating point. The remedy is now in the bench, as the last three notes of this section describe, and with it the loop bench ran whole at ff (`python3 -m bqs.loop_bench --corner ff` on commit 1884c6d, 55 CPU-minutes), every operating point converging. In the clean-clone CI run on commit 5f3711e, with the resized filter, the start and tuning runs at ff converged and the check run at 0.5793 V failed the same way, so the operating point is marginal rather than absent.
- **The run sweep's own operating point hung at ff.** With the filter of that time (C2 5.5 pF, R3 8 kohm, C3 1.5 pF) at ff, band 2, amplitude code 15 and 0.6 V, gmin and source stepping failed at run low and ngspice went on to its last resort, a transient from t = 0 to 10 us (optran), which was stopped after 14 CPU-minutes without an end (one cut to 100 ns was stopped after 12). So the hang was a slow search in time and not an endless loop. With optran off (`optran 1 1 1 0 1n 0` before the analysis) the same deck fails in 18 CPU-seconds after 3056 iterations, and with the resized filter the same setting converges by source stepping in 20 CPU-seconds.
- **Without optran neither the sweep nor the solve from scratch was reliable.** At ngspice's default counts (itl1 100, itl2 50) the sweep failed at run low at tt in bands 4, 5 and 7, and the solve at run high failed in four of eight bands at ff, because the divider's TSPC cells and level converter hold nodes that only leakage defines at dc (without them the run-low point at tt, band 4 converged in 522 iterations). With itl1 400 and itl2 200 the solve at run high converged in all 24 settings tried (ff, tt and ss, bands 0 to 7, amplitude codes 6, 8 and 12) in 2789 to 4627 iterations and 14 to 23 CPU-seconds, while the sweep with the same counts failed at tt in bands 3 and 6. The bench now solves at run high first, keeps the sweep as the fallback, and gives the point as .nodeset to every later run of the band, and the 120 start, held start, tuning and check decks of those settings then converged in 68 to 151 iterations each.
- **A shunted first solve made a poor .nodeset.** With rshunt 1e10 the solve from scratch converged in all 24 settings in 38 runs (164 to 590 iterations), but the unshunted solve from it as .nodeset failed in 8 of 13, because the divider's leakage-held nodes settle in another logic state once the shunt is gone (at ff, band 2 mod2 and mod3 came out high where the unshunted point has them low). Stepping the shunt through 3e10, 1e11, 3e11 and 1e12 failed past 1e11 in the same way, so no shunt is used.
- **The behavioural divider's smooth edge was still read on time points.** With nothing but an ideal source on its output, the solver stepped across the 3 ps edge at the full 6.7 ps step, so a run 30 ppm off read period-to-period steps of up to 3.3 ps, and 10 fF on the output still left 0.1 ps of scatter. 100 fF gives the solver a charge to control, puts time points about 0.5 ps apart on the edge and brings the scatter to 0.01 ps.
- **The correction ratio read the tank's ripple on vtune.** With the tuning point read over the ten cycles' span, the loop bench at ss read correction_ratio 0.556, outside 0.7 to 1.4, where the run before had read 1.037 (`signoff sim ... loop --corner ss` on commits 615e45b and ab9fdc5). The varactors couple the tank's swing onto vtune, and v(vtune) taken at the two ends of a reference cycle differed by up to 38 mV of 3 GHz ripple, about 40 fC on C3 against a pump charge of about 70 fC over the cycles' range, so the charge per cycle correlated with the phase error by only 0.44 and 0.80. Each end is now the charge's mean over one tank cycle, and both runs' own waves then give 0.967 and 0.965 with a correlation of 0.9994 (test_charge_per_cycle_averages_out_the_tank_ripple).
- **A check spanning the ten cycles was refined at every corner.** With tuning and check runs of 14 reference cycles, the first check at ss read +147.0 ppm at N 24.371 and +222.5 ppm at N 24.6, both over the 100 ppm that then called a second check, so each tuning point cost three 14-cycle runs (about 10 CPU-minutes each on a quiet machine). A second check now runs only when the first misses the 300 ppm gate, since the settling run starts at the fit's root anyway.
- **The band tables read Kvco 11 to 16 % below the whole deck at the lock.** At tt, band 2, the whole deck's secant over 0.586 and 0.706 V read 253 MHz/V against 228.5 from doc/qvco_tuning_tt.csv. The band runs step every band in one run, and a bit opened 27 to 37 ns before its band is read still has its switch nodes near ground, where the tank's swing turns the switch on over part of each cycle (6.5 % at tt, band 2), and a quadratic through points 0.3 V apart misses the S of the tuning curve near mid-window (6.8 %). `make kvco-bands` now takes the band gain from the whole deck, one band at a time (the note Closed loop on transistors, section Kvco of the band tables and of the whole deck).
- **Three points a band still read the gain at the lock low.** The whole deck's own tables (`make kvco-bands` at 0.30 V, mid-window and vdd - 0.30 V) gave 224.3 MHz/V at tt, band 3, 0.615 V, where a secant over 0.555 and 0.675 V reads 253.7, and 224.1 and 229.4 MHz/V at ss and ff against the whole deck's 240 and 263. A quadratic cannot follow the S of the curve. Fixed: seven points a band over the window, for every band that the budget's nine targets choose, read through the three points nearest each vtune; the CI run's secants now read 0.988, 1.068 and 0.983 of the tables at tt, ss and ff (commit 43914cd). With the gain read right, the budget's -3 dB point reaches 1.991 and 2.027 MHz at tt and ff, over the row (pending: bitquadsynth:spec:bandwidth).
- **The pump-code fit took its extremes where no target locks.** The first `make pump-code` on the seven-point tables took each band's Kvco over every target in the tables' whole span, 2.86 to 3.15 GHz, so bands locked near the window's ends, at Kvco as low as 160 MHz/V, and k came out 198.5 MHz/V with Icp Kvco from -23.0 to +30.1 % of the target. Fixed: targets from 2.925 to 3.075 GHz only (k 216.8 MHz/V, -14.6 to +22.5 %).
- **Neither solve found the whole deck's operating point at tt, band 1, 0.60 V.** In `make kvco-bands` both the solve at run high and the sweep of run from low stopped with no convergence at the first step, while the six other vtunes of the band solved. Fixed: such a point runs again after the others from the operating point of the nearest vtune that solved in its band, which took 3 CPU-seconds there; the cause of the failed solves was not looked for.
- **The loop bench stopped at tt and ss on a split echoed line.** ngspice writes its notes (dynamic gmin stepping) to stderr at once and its echoed lines to stdout in blocks, and both shared one pipe, so a note could land inside an echoed line. The clean-clone CI run on c0d818c read `gatNote: Starting dynamic gmin stepping` and `rest 0.660Note: ...` in the C(vtune) rest runs at tt and ss, and both corners' loop benches stopped. The rest deck on the blocks of 497759c gives the same 28 notes, so the split depended only on where a block of stdout ended. The two streams now go to files of their own and the log holds stdout, then stderr.
- **The lead deck found no operating point at tt.** The clean-clone CI run on 15e23c4 stopped the loop bench at tt in lead.sp (amplitude code 8, pump code 5, vtune 0.64957 V): dynamic and true gmin and source stepping all failed on the bias block. The same deck on the blocks of 497759c failed too, and over vtunes of 0.50 to 0.70 V at tt, ss and ff the default search failed at some points and passed at others, so it was never the CML currents. Each point solved with the bias block's own operating point as nodesets or with a transient from zero supplies, so the decks that hold the bias block beside the PFD (lead and settling runs) try those two ways in turn after the default one. A nodeset on vhigh, which only rppd terminals reach, stops KLU, so the ports are left out.
