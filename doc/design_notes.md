# Design notes

Each entry is a failure met while building the channel, with its cause and the fix. Every figure is
from the schematic unless it says extracted. Figures of a single block (gain, hysteresis, LSB, noise
shares) came from block testbenches run while the block was designed, which are not kept in the
project; figures of the channel came from the project's own benches, named in the entry, at tt
unless a corner is given.

The sections on the first cut come first. The second design (a faster CSA edge, the decision taken
from the followers' currents, the DAC unit taken from the tail's own device) follows, and its
attempts on missed budgets are counted afresh there.

## CSA

**Gain 21.4 mV/ke- instead of 26.7 (open).** The loop crosses over at 25 MHz (time constant about
6.4 ns), while the Krummenacher's small-signal feedback decays with 6.2 MOhm x 6 fF = 37 ns, so the
output starts to discharge before it has risen fully. A tail of IK/10 raised the gain to 23.4 mV/ke-.
More input current or less load on CSAOUT are the real levers. The threshold, ENC and ToT benches all
measure the gain at their corner, so nothing downstream assumes 26.7.

**Leakage mirror 50 % strong at ff_hot.** As a plain diode at 2 nA the compensation device sat with
its gate and drain 38 mV above VSS at ff_hot, so it ran in triode while its copies on IN saw 0.23 V.
Its gate (`lgate`) is now driven from `lcomp` by a weak NMOS follower, which lifts the diode's drain
to near IN. The baseline offset is below 6 mV at every corner.

**Leaky MOS capacitor on the compensation node.** A 400 um2 NMOS capacitor leaked 0.27 to 0.34 nA
through its gate, a sixth of the diode current. The node now carries 1.2 pF of cap_cmim.

**Wide single fingers do not mirror their unit.** A PMOS of W = 40 um in one finger, driven from the
2u/2u VBP unit, carried 2.5 uA instead of 20 uA. Every mirror device now uses its unit's finger width
and length, repeated in fingers.

**Gate-filter corner too low at ss_cold.** With 1.06 MOhm of rhigh the corner fell to 84 kHz. 0.74
MOhm gives 121 to 283 kHz over the corners.

**Loop gain broken at Cf alone was meaningless.** The Krummenacher path goes around a probe placed
at Cf. The CSA's input gate now has its own pin (`IN_GATE`, tied to IN in the pixel), and the loop
bench puts the Tian probe there, where every feedback path meets.

## Discriminator and trim DAC

**Low gain to the comparison node (first cut).** The followers' standing current kept `cmp` at
about 31 kOhm, so it followed CSAOUT at only 0.39 V/V. Any offset of the decision stage was then
referred to the input multiplied by 2.6, and one mismatch sample showed a 34 mV trip offset. The
second cut doubles the tail to 2 uA, which raises the gain from CSAOUT to `cmp` to 1.1 to 1.6 V/V.

**1.5 ke- missed (first cut at every corner, second cut at ss_cold).** In the first cut `cmp` swung
about +-40 mV and the decision chain ran on 0.24 to 0.95 uA into 5 to 20 fF, so 13 mV of overdrive
for 8 ns never reached the decision level. The second cut loads the decision pair with diodes on both
sides (a mirror load parked `decision` at VDD and took 10 to 15 ns to pull back) and shrinks the
PMOS loads of the decision chain to 0.5u/0.5u (1u/1u at 0.1 uA gave a 20 ns time constant). That
fires 1.5 ke- at tt and ff_hot, but about 11 mV of overdrive still does not move the 1 uA chain at
ss_cold. Starting the hysteresis feedback earlier in the chain, or more current there, are the next
steps.

**Gain at `cmp` depends on where the decision chain trips.** The followers stand at about 0.11 uA,
which covers only +-6 mV of input at a pair gm of 18 uS. With four copies of the second-stage
device `cmp` sits 14 mV above its balance at the trip (gain 1.58, jitter 136 ps at tt); with three it
sits 13 mV below (gain 0.49, jitter 85 ps, but 1.5 ke- is lost), and a 5:3 ratio moved the jitter
from 84 to 65 ps for a 0.1 mV step of VTH. A trip reference that copies `cmp` at balance would remove
the dependence.

**Trim LSB shrank with the larger tail.** Doubling the tail cut the LSB to 0.8 mV at tt (about
36 e-), so the trim range is about +-1.1 ke-. The DAC is unchanged.

**Trim range against the pair's current.** With the first cut a full-scale code of 31 sank 0.45 uA
from one folded node against 0.5 uA of half tail, so on a sample with a large offset the comparator
could no longer fire at all. The trim search now takes the LSB from codes -8 and +8 and refines from
the nearest measured codes, so only the codes that a sample needs are simulated.

**DC sweeps inside the hysteresis band.** ngspice's DC continuation follows the unstable branch
inside the band, with DISC parked near 0.62 V, so a crossing at half the supply lands anywhere in the
band. The trip is now taken where DISC first falls below 90 % of VDD (the fold). A coarse sweep
followed by a fine one then failed at ss_cold with mismatch, because the fine sweep's fresh operating
point did not converge, and one unbroken sweep stopped with convergence errors at the fold itself.
The searches now ramp VTH down at 10 mV/us and back up in a transient (8 s a code), which reads the
trip 0.2 to 0.4 mV below the static fold at every code alike. ngspice starts every analysis from the
last solution, so each search ends unfired.

**Large time steps across a discriminator edge.** With a 50 or 100 ns ceiling on the time step,
transients at ss_cold stopped with "timestep too small" at node VDD when the discriminator switched.
Every transient now has a 10 to 20 ns ceiling. With the default relative tolerance of 1e-3 the
release edge at ff_hot still stopped the solver, so every deck keeps gear with reltol = 1e-4. The
release of a 4 ke- hit at ff_hot stopped it even then, in one ToT run of ten. Of the settings that
cleared it (trtol = 1, a 2 ns ceiling, looser abstol and vntol, a larger gmin or a shunt to ground)
we kept trtol = 1, which only tightens the truncation-error control. A gmin or shunt of 0.1 nA
would disturb the nA currents of the Krummenacher reset. The retrigger bench, whose noise source
forces a step every 400 ps, stopped at the start of the threshold ramp with trtol = 1 and runs
without it. The threshold and dispersion searches rerun a deck whose solver stopped once more with a
2 ns ceiling, because 4 of 90 dispersion samples stopped on a discriminator edge.

**Noise point of the jitter bench (open).** `.noise` computes its own operating point, and inside
the hysteresis band ngspice can land in either state whatever the previous solution was. A DC sweep
from above reaches trip + 1 mV unfired at tt (DISC at 1.15 V), yet the operating point at the same
VTH then lands fired. The bench reads DISC at its noise points and refuses a fired one, so the jitter
row stays unmeasured at tt and ff_hot until the noise point can be held.

**Noise split between two states (second cut).** With the hysteresis current added at the OTA's
folded node, both DC states exist just above the trip. At trip + 0.3 mV a plain operating point
landed in the fired state, where `cmp` sits 14 mV lower and reads 3.2 mV of noise instead of 4.9 mV
(89 ps against 137 ps), and the jitter bench's 0.1 mV check failed. The jitter bench now reaches
the balanced point by a DC sweep from above, and the shifted point starts from that unfired
solution, so both read 137 ps at tt. A third attempt that sank the hysteresis current from the
decision node (after `cmp`) made both states agree within 0.5 %, but lost the 1.5 ke- hit at tt and
stopped the solver on the release edge, so the second cut stays.

**Jitter at ff_hot (open after three attempts).** The second cut reads 156 to 160 ps at ff_hot. At
the crossing the slope of `cmp` is only about 0.55 of its small-signal gain times the CSA's slope,
because the OTA's folded nodes lag, and the discriminator adds about 3.7 mV of the 6.2 mV at `cmp`.
More sink current added noise and lost bandwidth, and cross-coupled decision loads reached 146 ps but
slowed the decision and broke convergence at ss_cold. Less capacitance on the folded nodes is the
next step.

**Ratios at another length.** Devices on VBN with L other than the unit's 2 um do not follow W/L
(3/4 gave 2.1 uA for 1.5 uA). Ratios are made at the unit's length.

**Direction of a folded-node sink.** An extra sink at a folded node raises that branch's cascode
current, so the hysteresis current goes into ITRIM_P and a sink at ITRIM_N raises the threshold.

## Bias

**Cascode margins follow the reference current (open).** The bottom device of each cascode-gate
stack acts as a fixed resistor, so the cascode source sits at 0.18 V at ss_cold and 0.36 V at ff_hot
(aim 0.2 to 0.3 V). A weak-inversion diode in series with a short triode device would move the other
way over the corners.

**Start-up without the start-up device.** At tt and ff_hot the reference starts from leakage alone
(10.8 us with the 1 us ramp), and only ss_cold stays at zero (7 pA). A fault that disconnects the
start-up device is therefore caught at ss_cold, which is one of the three corners that every fault
runs at.

## Benches

**Breakpoints of an idle noise source.** A silent `trrandom` source with a 100 ps step, placed behind
the sensor for the retrigger bench, forced a breakpoint every 100 ps in every transient: 120,000
points and 7 minutes for the 2.2 us channel bench. The idle source now has a 1 s step, and only the
retrigger bench sizes it.

**Vectors stay in their plot.** A `let` made after the operating point cannot be read once a DC or
transient plot is current. The benches keep the values they carry between analyses (baseline, trip,
gain, threshold) as control variables.

# Second design

## CSA edge, noise and supply

**Supply step read as charge (fixed).** A 20 mV step of VDD at idle moved CSAOUT like 41 e- per mV
at tt. A scratch step deck split the paths: the Miller-multiplied Cgd of the input device from the
folded node (23.4 to 6.4 mV of excursion once an input cascode XMINC was added), VBK lagging the
step by about 26 % for 150 ns (a local filter on the Krummenacher tail gate), VCP filtered to VSS
(rejected, 10.7 mV the other way through XMSRC's output conductance), the Krummenacher pair's wells
on VDD (about 6 e-/mV, now on `kwell`, a quiet replica of the tail node held by a MOS capacitor), and
rhigh's substrate parasitic, which held vbp_f 1 % short of the step until its bulk went to VDD. Three
filter MOS capacitors had first been drawn with their gate on VSS and did nothing. The supply bench
now reads 4.2 to 4.7 e-/mV, with no hit for a 20 mV step.

**Loop crossover (fixed).** At 2 um2 of discriminator input the old core crossed over at 42 to
47 MHz. The input device went to 14u/0.2u under an input cascode, the source to 24 VBP units and
the fold to 3 uA, and the crossover is 80 to 100 MHz with 64 to 66 deg (loop bench). A stacked sink,
a 2 uA fold and Cf of 5.3 fF were tried and dropped. A cascode gate taken from VCN failed gmin and
source stepping at ss_cold, so the cascode has a small local bias.

**Gain lost through the Krummenacher wells (fixed).** With the pair's wells on its tail node, KO's
gate-to-well capacitance pumped each hit into the tail and KR handed that charge to IN: 23.7
mV/ke-, ToT deviation 5.09 % at ff_hot and walk 12 ns. A 60 fF tail capacitor gained 1.7 % and
added noise, and an rhigh to the well made the baseline ring. The replica well cured it.

**Noise and walk over budget (open).** ENC is 121 to 139 e- against the 120 e- budget (limit 200),
CSAOUT noise 2.8 to 3.8 mV against 3 mV, walk 9.9 to 15.1 ns against the 10 ns stretch and ToT
deviation about 3.7 % against 3.3 %, all with the scratch discriminator. XMSRC gives a third of the
noise, and its gm/Id cannot fall further at ss_cold, where 1.08 V already holds its Vdsat, the
cascode's and the 0.76 V swing. Noise over slope at CSAOUT stays at 44 to 48 ps.

## Discriminator, decision from the followers' currents

The OTA keeps its folded cascode with a 2 um2 a side ABBA pair (CSAOUT sees about 8 fF of it at
tt, measured on the block with its bias). The followers MN9 and MP10A/B stand at 0.1 to 0.2 uA, and
small diode mirrors copy their drain currents onto `decision`, where the two copies cross at zero
OTA current. The loop amplifier MP7A/B (gate on `cmp`) drives the followers' gates through the pins
FB_OUT and FB_IN. Hysteresis is 12.5 mV at tt (block deck).

**Delay at 10 ke-, budget 3 ns at tt (open, attempts 1 to 3).** 1. Mirrors of 2u/1u at the
followers' drains gave a pole near 6 ns at 0.17 uA: 9.7 ns. 2. Mirrors of 0.5u/0.5u with two copies
into `decision`, and MP7's gate cut from 25 fF to 2 x 0.15u/1u: 5.5 ns at tt (channel bench). 3.
The rest is spread along the chain (OTA and folded nodes, `cmp`, the mirrors about 2.6 ns,
`decision` slewing 5 fF about 2.8 ns), and the idle OTA current of about 0.4 uA must be undone
first. More standing current would help, and the 5 uA budget leaves 0.25 uA.

**Comparator loop at ff_hot (attempts 1 to 3; fixed in the third design).** The loop bench gives 120 to 130 deg at tt and
ss_cold, and at ff_hot the loop gain is 0.77, so it has no crossover. There XMP6, the output
cascode on `cmp`, sits in triode (75 mV against a Vdsat of 161 mV), because `cmp` hangs one PMOS
Vsg below VDD. 1. A weaker mirror and longer MP7/MP8 lowered `cmp` and gave 115 deg at ff_hot, but
slowed the 1.5 ke- hit at ss_cold to 20 ns and put XMN81 deeper in triode. 2. Wider MP9/MP10 lifted
`drive_low` at ss_cold by only 18 mV. 3. A starved CMOS inverter as the loop amplifier held `cmp`
near mid-supply and gave 114 to 124 deg at every corner with a loop gain of 4 to 7.5, but its high
gain holds `cmp` within a few mV of balance: the jitter bench found no crossing of `cmp` at tt and
ff_hot and read 188 ps at ss_cold, against 109 to 135 ps for the PMOS loop amplifier. That version
was drawn and passed DRC and LVS, and was set aside for the jitter row. With `cmp` referred to VDD
through one Vsg, XMP6 needs `cmp` at most 0.83 V at ff_hot while XMN81 needs it at least 0.72 V at
ss_cold, which no PMOS Vsg can give at both corners.

**1.5 ke- hit at ss_cold and the decision path.** The budget is 15 ns. Fourteen sizings of the
decision copies, their diodes and the first inverter were run on the starved-inverter version:
shorter copies (0.3u/0.3u) reached 13.4 ns at tt and 13.9 ns at ss_cold but left `decision` part-way
at ff_hot, where the short copies' output conductance lets it settle when the OTA current is not
zero; more copies lagged on the larger diode node; a regenerative switch beside the hysteresis
sink leaked at balance. The PMOS-loop version reads 14 to 16 ns on the schematic.

**Wiring of the drawn comparator.** On the extracted discriminator the 1.5 ke- hit arrives 26 ns
after the crossing at tt, 32 ns at ss_cold, and does not fire at ff_hot, against 11 to 16 ns on the
schematic. The drawn nets carry cmp 8.1 fF, drive_low 7.7 fF, mirror 5.6 fF and follower_p 4.8 fF,
where the schematic had estimated 1 fF on `cmp` alone. On the block's own step bench, 8 fF more on
each follower node cost 2.6 ns and 11 fF on `cmp` 1.1 ns at ss_cold (schematic with added loads).
Two wiring attempts are recorded. 1. Lines of 0.2 um instead of 0.38 um in the comparator band cut
the signal nets from 35.6 to 31.0 fF and the step delay by about 1 ns (16.44 to 15.38 ns at
ss_cold), with Metal2 filled out between close vias of one net against notches. 2. The XMN81 to
XMN84 stack turned end for end, so drive_low leaves from its near end: drive_low 6.3 to 5.8 fF, but
`cmp` rose 0.3 fF from the new riser beside it, and the delay moved by 0.02 ns. On the extracted
netlist the follower mirror at ff_hot idles near 35 nA while the OTA's idle current, 1 ke- below
the threshold, holds the other follower near 0.6 uA, and the hit ends before the mirror catches up.
Shortening the runs between the OTA's mirror, its NMOS cascodes and the band needs a new floorplan
of the OTA. 3. A keep current in each follower mirror (ten VBN units in series from follower_n, ten
VBP units into follower_p, about 0.18 uA each) moved the schematic's ff_hot arrival from 13.4 to
12.1 ns and, drawn above the band, made the extracted 1.5 ke- hit fire at ff_hot (20.3 ns), but
the pile-up hit then failed at tt as well as ff_hot, likely from the 8 to 12 um runs that the new
stacks added to the mirror nodes, and the discriminator rose to about 5.1 uA at tt. It was not
kept; stacks placed beside XMP11 and XMN11 with fewer units are the next step.

**Keep currents in the follower mirrors (attempt 4, kept).** Each mirror diode carries a small
current of its own, XMKN (0.15u/10u on VBN) from follower_n and XMKP (0.15u/3u on VBP) into
follower_p, about 60 nA each at tt, 35 nA at ss_cold and 100 nA at ff_hot. Both are drawn beside the
follower strips, and VBN and VBP come up to them on Metal3, so follower_n gained 0.07 fF of wire and
follower_p 0.05 fF. On the extracted netlist the lone 1.5 ke- hit now fires at every corner (ToA
20.0, 24.1 and 19.2 ns at tt, ss_cold and ff_hot), the block's step delay falls to 13.1, 14.7 and
13.1 ns, jitter stays at 131, 147 and 118 ps, and the discriminator draws 4.89 uA at tt. With
XMKN at 0.15u/6u (the first drawn size) the NMOS keep carried 97 nA against 59 nA in the PMOS one
at tt, which moved the untrimmed offset by about 54 e-. The trim code then moved from 2 to 4 and
the effective threshold landed at 1020 e-, and the tt pile-up hit was lost. At 978 e- on the same
netlist it fired (22.2 ns), so that loss came from the trim's residual and not from the wiring. The
ten-unit stacks of attempt 3 may have lost it the same way, which was not checked. The pile-up hit
at ff_hot is still lost. With VTH set for exactly 1000 e- on edited copies of the extracted
netlist, keeps from half to twice the final size gave ToA of 20.0 to 22.1 ns for the lone hit and
never fired the pile-up hit, which arrives with about 18 mV of overdrive for about 26 ns (DISC
falls only to 1.0 to 1.07 V). Larger keeps do not help, most likely because the standing current
in the decision copies lowers the gain at the decision node. On the schematic the same sizes give
11.7, 12.5 and 15.4 ns at ff_hot, tt and ss_cold, so the drawn wiring still adds about 8 ns.

**Pile-up hit at ff_hot, a lower trip of the decision inverter (attempt 5, not kept; fixed in the third design).** Traced on
the extracted netlist at ff_hot, the lone and the pile-up 1.5 ke- hits take the same path: decision
rises to about 0.58 V, where the inverter XMN14/XMP14 has only begun to pull DISC down, and the
pile-up hit, whose baseline sits 1.2 mV lower 1 us after the 29 ke- hit, turns back there (DISC
falls to 0.83 V) while the lone hit goes on and fires. No internal node of the discriminator or
bias line differs by more than a few mV between the two before the hit, so the loss is the margin
at a small overdrive and not a slow recovery. XMN14 of twice the width (1u/0.13u), or XMP14 three
times longer, fired the pile-up hit at the same VTH (23.6 and 24.0 ns). After the threshold
bench's own trim, though, the lower trip moved the chosen code from 2 to 3 and the effective
threshold to 1023 e-, and both hits were lost at ff_hot and the pile-up hit at tt. With VTH set for
exactly 1000 e- and for 985 e- the pile-up hit was still lost, so the change was not kept. The row
needs the 1.5 ke- hit to fire with the effective threshold anywhere in the trim's residual of
about +-30 e- at ff_hot, that is a faster decision at 0.5 ke- of overdrive or a smaller baseline
shift after a large hit.

## Trim DAC and bias

**Unit current against the pair (fixed).** The unit now comes from a stack of tail units (2u/2u on
VBP) into unit diodes, so it follows the tail. IU/80 gave a 26 e- LSB at tt, IU/70 left one sample
beyond range, and IU/40 drew 1.02 uA at full code. Six stacked units into seven diodes are kept.

**Where the untrimmed spread comes from.** Mismatch was confined to one block by adding `mm_ok=0`
to every MOS instance outside the group in a scratch copy of the cells (the kit's MOS subcircuit
draws its offsets only where `mm_ok` is 1), with resistor and capacitor mismatch left on. On the
first-cut discriminator at ss_cold, with 8 seeds: discriminator 447 e-, CSA 106 e-, bias 15 e-, DAC
1 e-. Inside the discriminator, its old decision pair gave 310 e-, the folded sinks 167 e-, the
decision loads 133 e-, and the input pair at 2 um2 a side 210 e-. The decision stage was replaced
since, and the dispersion bench now reads about 265 e- untrimmed at tt and 245 e- at ff_hot with
12 samples (dispersion bench).

**Non-monotonic carry (fixed).** With 2 um2 units code -16 tripped 0.2 mV below code -15. The units
are 4 um2 and the code choice accepts a carry that is not monotonic.

**Branch current at full code.** The trim current is sunk from a folded node, so the loaded branch
grows by about half of it: the lowest ratio of a full-scale branch to its design value is 1.31 at
ss_cold, against the 0.6 floor. A first reading compared one branch at +31 with the other at 0
and looked starved; the design value is now the smaller of the two at code 0.

**VBP and VBN tracking.** In the discriminator the two unit currents tracked within 6 % before any
change (tail XMP0A against sink XMN1A). The cascode sources of the bias followed the reference
current (0.17 V at ss_cold, 0.36 V at ff_hot), because the lv NMOS carries 13 to 20 % more at
0.6 V than at 0.25 V; rhigh resistors now set them near 0.27 to 0.29 V at every corner. After the
diode-side cascodes were removed (below) the two track within 2.9 % at tt, 4.1 % at ss_cold and
2.8 % at ff_hot (headroom bench's operating point).

**Diode-side cascodes in triode (fixed).** The headroom bench found XMNCA at -171 mV, XMNVC at
-73 mV and XMPCB at 22 mV (ff_hot). XMNA's Vgs in weak inversion is only 0.12 to 0.25 V and VBN's
0.29 to 0.38 V, so a cascode above either diode had nothing left. They are plain diodes now, whose
Vds differs from the mirrored devices' by about 60 mV.

**VCP's sink at ss_cold (fixed).** XMNS1, the VCN copy that sank the VCP branch, had only VCP less
0.27 V, and VCP falls to 0.30 V at ss_cold: 66 mV above Vdsat at tt, -55 mV at ss_cold. A weaker,
longer XMNS1 on a shorter resistor made it worse (-138 mV), and a resistor in its place raised VCP
at ff_hot and put XMPCB at -130 mV. A sink on VBN would deadlock the start-up, because VBN needs VCP.
The sink now mirrors a diode of its own (XMNSD, 0.5u/8u) fed from VBP by XMPS (1u/4.35u, about a
quarter unit), so the branch still starts from VBP alone, and its two copies keep 293, 167 and
458 mV at tt, ss_cold and ff_hot (headroom bench's operating point, schematic). VCP moved by -6 to
+9 mV over eight corners of a bias-only run, and the other bias voltages by 0.6 % or less. The
start-up bench and the startup_open fault behave as before. A 0.5u/2u XMPS ran 20 % strong and
pulled VCP down 95 mV at ff_hot; 4.3 um and 4.4 um moved VCP by 9 to 12 mV.

**Headroom bench coverage.** The bench listed current sources by their gate nets, and the CSA's
filtered gates (vcp_f, vbk_f, vcasn_f) and its leakage mirror gate were missing from its list, so
XMCAS, XMINC, the Krummenacher tail and the leakage mirror outputs were never read. They are now,
with the leakage mirror's input XLD left out like a diode, and the bench prints the smallest
margin of each block. The CSA's smallest is XMSRC (110, 127 and 62 mV at tt, ss_cold and ff_hot).

**Solver stop on the start-up stack.** The stop at `su1` seen on the first cut's trip ramp at
ss_cold did not come back in any run of this design; the stops met now are at `vdd` on a
discriminator edge, and the searches rerun those with a 2 ns ceiling.

## Benches

**Shot-noise network in a transient.** With benches/noise.inc in the jitter bench's first run, the
threshold set-up read a gain of 1.1 mV/ke- instead of 21 at ss_cold. The network stays out of that
run, and only the noise run holds it.

**The comparator loop looked singular.** The sensor's AC source stayed on under the probe runs, so
1 A of AC went into IN and the probe read T = -1 at every frequency. The bench silences it, and it
holds the unfired balance with a nodeset of every node, as the jitter bench does, and refuses a run
whose own operating point is fired.

**Retrigger stop at ss_cold (fixed).** The solver stopped at exactly 20 ns, where a 400 ps step of
the noise source met the corner of the threshold ramp. The noise steps now start 170 ps late, so
none meets the ramp's corners or the hit's edges.

**Solver stops on transients (worked round).** In the first whole run of the second design the
solver stopped with "timestep too small" in four decks: the ToT bench at tt (node vinj), the
start-up bench at ss_cold (vdd, at 83 us), the comparator loop's trip ramp at ff_hot (vdd) and the
retrigger bench at ff_hot (vbench, at exactly 20 ns). Every deck now adds `rshunt=1e12`, a 1 pA/V
path from each node to ground, and all four ran through. That is 0.3 pA on IN against the 1 nA
leakage and the 20 nA Krummenacher tail, and its noise is 2e4 times below the leakage's shot
noise, so no figure moves. The cause inside the solver was not found.

**Slow start of the Krummenacher bias.** With the CSA's local filter on VBK, charged by the 20 nA
of that branch, the bias currents settle 11 to 26 us after a 1 us supply ramp (5 us before), so the
start-up bench, which needs them held for 10 us, now runs 60 us past each ramp instead of 30 us.

**Probes by device name on an extracted netlist (fixed).** The threshold and comparator loop
benches read branch and follower currents from `@n.xch.xpix.xdisc.xmn3...[ids]`, which extraction
renumbers, so both benches stopped on the extracted discriminator. measure/devices.py now finds
each device by its model, gate and the pair of its channel nets (extraction may swap drain and
source) and sums the magnitudes of its fingers. The headroom bench had the same trap: it read the
lower members of stacks as outputs and a swapped device's Vds as negative. It now takes a device's
ends as a pair and keeps the member of a stack that has an end outside it.

**Solver stop in the ToT bench (worked round).** With the third discriminator design, the first
clean-clone run stopped with "timestep too small" at node vdd on the release edge of the 20 ke- hit
at ss_cold (745 ns), under the bench's 10 ns step ceiling. With a 2 ns ceiling the same charge runs
through in 16 s, and the bench now uses it for every charge. The cause inside the solver was not
found, as for the other stops of this kind.

**Solver stop in the testmode bench (worked round).** After the trim DAC gained its left substrate
tie, which moved its extracted netlist by 0.004 fF, the clean-clone run stopped the testmode bench
at tt with "timestep too small" at 36.18 us, in a trial slot whose hit had fired, under the 10 ns
ceiling. With a 2 ns ceiling it gives 4 of 4 pulses at every corner with ToA 5.55 / 6.80 / 4.92 ns
as before (`signoff sim` of the testmode bench at the three corners, extracted, on the bench of
commit 6912428), and each corner takes about 110 s instead of about 60. The cause inside the solver was
not found.

**Dispersion time.** Each round of the trim search is now one transient that changes code and ramp
at stop points, and the codes searched are predicted from each sign's own step: 18 to 23 s a sample,
where the first cut took about 70.

## Layout

**Hung extraction.** Magic ran for 15 minutes in ext2spice on the first drawn DAC. Both rows' VSS
lines stopped 0.05 um short of the vertical strap, which left two large nets unconnected; joined,
the extraction takes about a second.

**Short-channel gate pads.** A gate pad of a 0.13 um device fills the space between its source
and drain strips, so a strip run on past the active on that side shorted TRIM_SIGN to VSS. Strips
stay inside the active on the pad's side, and a via on such a pad sits 0.45 um further out.

**Rules met while drawing (DRC).** Metal1 area (a lone 0.16 x 0.3 um strip is 0.048 um2 against
0.09), Metal1 space from a via pad to a strip end (0.176 against 0.18 um), Metal2 notches between
vias of one net closer than 0.6 um (filled), latch-up distance from every device to a well or
substrate tie (20 um), Gat.b between mirror and
cascode poly endcaps (0.14 against 0.18 um), and the buried layer of ntap1 ties closer than 1.5 um.

**LVS.** The ABBA mirror's two outer drains were not joined until a Metal2 strap tied them, and the
estimated wire loads (`cparasitic`) of a drawn block's schematic are ideal elements that LVS
refuses, so a block loses them once drawn.

**Compact trim DAC.** The first drawing covered 1806 um2 (83.7 x 21.6 um), most of it a switch row
beside a single long array. The units, diodes and dummies now sit in four rows of two six-finger
chains, neighbours sharing a drain strip, with the 16-unit bit on the outer pair of every row and
every other bit mirrored through the centre (bit 0 and one diode swap places beside it), and the
switches under the array beside the VBP stack. As first drawn it covered 408 um2 (29.5 x 13.8 um),
passed DRC and LVS, and kept dac_fullscale and dac_sign as before. With 30 samples at tt on the extracted DAC, the
LSB stays at 48.9 e- and the trimmed dispersion reads 13.3 e- against 11.2 e- before, close to the
LSB over the square root of 12. A first shared gate bar shorted the reference to VSS through a
centre dummy's contact, and the bare ITRIM strips were below the Metal1 area rule. Reaching 400 um2
would need narrower end dummies or no centre break, which the matching rules forbid.

**Latch-up reach of the compact trim DAC (fixed).** The compact drawing kept only the substrate tie
under the switches, 28 um from the far end of the left chains, while LU.b allows 20 um from any
part of N+ active to a tie. The kit's deck, as `signoff run` applies it, passes an active shape
that reaches the 20 um ring anywhere, so the long chain shapes went through. A tie now runs along
the array's left end over all three VSS lines, which puts every part of N+ active within 15.7 um
of a tie, and the block grows to 30.3 x 13.8 um (420 um2). The extracted netlist (`signoff
extract` before and after) differs by 0.004 fF on the VBP reference and a dummy's source area.
`make ties` (`measure/tie_reach.py`) measures the reach from every part of N+ active of both drawn
blocks (15.7 um in the trim DAC, 8.6 um in the discriminator, drawn layout of commit 6821b05), and
a planted copy of the layout script without the new tie reads 27.9 um and fails it.

# Third design

## Discriminator, third design: a faster decision and a lower comparison node

The architecture stays: folded-cascode OTA, Traff comparator with a standing follower current,
decision from the followers' drain currents, hysteresis switched by the output state. A probe of
the 10 ke- hit on the schematic at tt showed where the 4.9 ns went. The OTA output crossed zero
only about 1 ns after CSAOUT crossed VTH, because XMN4 followed at once while the PMOS mirror side
lagged. Then `cmp` fell by about 110 mV before XMN9 took the current from its 20 nA idle level, the
XMP11 mirror lagged XMN9 by about 0.5 ns, and `decision` slewed for about 1.5 ns against NMOS copies
whose diode discharged slowly from 0.55 uA.

**Smaller devices on the signal path (kept).** The OTA mirror went from 2u/1u to 0.35u/0.7u (0.25
um2, W/L 0.5 so that `mirror` sits low enough for XMP5 at ff_hot), its cascodes XMP5/XMP6 to
1u/0.25u, the folded cascodes XMN3/XMN4 to 0.5u/0.25u, the PMOS decision diode and copies to
0.45u/0.3u (W/L 1.5 keeps follower_n about 65 mV above `cmp`, so XMN9 stays saturated), the NMOS
diode and copies to 0.15u/0.3u (so that diode turns off fast after a hit), and the first inverter to
0.3u and 0.15u. Tried and not kept: a mirror of 0.5u/0.25u (0.2 ns faster, untrimmed spread 355
against 301 e- in 6 samples), copies of 0.15u/0.3u on both sides (XMN9 left with 19 mV of Vds and
a loop gain of 0.98 at tt), PMOS copies of 0.45u/0.15u (two hits at ff_hot), a third copy a side,
a three-stage output, longer XMP14, wider followers (no gain, 0.17 uA more), 1u/1u input fingers,
doubled keep currents, and the keep currents removed (0.1 ns faster but an extra edge in the
retrigger bench at ff_hot).

**Comparison node and loop amplifier (kept: longer MP7 and MP8).** cmp sits one MP8 Vsg below VDD,
XMP6 needs it at most about VDD less 0.46 V, and the PMOS follower's sink needs it at least one
XMP10 Vsg plus a Vdsat above VSS. XMP7A/B and XMP8 went from 1 um to 2 um long, which lowers `cmp`
at ff_hot; the XMN81-84 stack became one 1u/8u device (the same 0.25 uA, one Vdsat for drive_low),
and XMP10A/B and its replicas XMP9A-C have their wells on their sources, so no body effect raises
their Vsg. The comparator loop now crosses over at every corner (102, 146 and 131 deg at tt,
ss_cold and ff_hot, 114 deg at ff 70 C 1.08 V; schematic). Headroom rose from 22 / -55 / -43 to
70 / -38 / 27 mV (schematic): XMN8 at ss_cold and the folded sinks at code -31 at ff_hot are the
smallest. At 3 um the loop lost its gain at ss_cold (0.84) and XMN8 fell to -59 mV; at 6 um XMN8
read -39 mV; half the sink current (0.5u/8u) gave 31 mV at ss_cold but put XMP6 at -8 mV at ff_hot
and halved the standing current. Followers and replicas at 0.5u/0.25u read 87 / 79 / 81 ps of
jitter and 0.2 ns less delay, but the loop gain fell below 1 at every corner and the 1.5 ke- hit
fired twice at ff_hot. An NMOS pair comparing `cmp` with a local reference near 0.6 V met the loop
(102 to 112 deg) and every headroom (67 mV or more) at every corner, but its 43 nA input current
left `cmp` with a higher impedance from 10 to 100 MHz, the gain from CSAOUT to `cmp` peaked at 4.3
to 4.6 near 30 to 56 MHz, and the jitter bench read 173 / 187 / 154 ps (schematic), so it was not
kept. Variants of that pair (other ratios, no tail capacitor, more gain) read 183 to 295 ps.

Schematic figures of the kept version, tt / ss_cold / ff_hot: disc_delay 3.38 / 4.13 / 3.07 ns,
1.5 ke- ToA 7.6 / 10.1 / 6.7 ns, pile-up hit fires at every corner, jitter 109 / 89 / 104 ps, step
delay 5.4 / 6.4 / 5.3 ns, untrimmed spread 264 e- at tt (8 samples), walk 3.2 to 4.0 ns.

**Drawn again.** The OTA mirror at 0.35u/0.7u would need ABBA fingers of 0.175 um, which is off
the kit's 10 nm grid for narrow fingers, so XMP3 and XMP4 are one finger each on a shared VDD strip
(A|B), each cascode as two fingers on its own mirror drain; at 0.36u/0.72u ABBA would fit again.
The new wells on `middle` and `cmp` keep 1.8 um from the VDD wells, so the block grew from 580 to
668 um2. Extracted, cmp carries 6.6 fF (7.4 before), mirror 3.3 (6.0), follower_p 2.6 (3.5),
decision 1.5 (2.0) and drive_low 7.4 (6.0). Removing one net's extracted capacitance at a time on
the ss_cold step found `decision` the costliest net (about 1.9 ns for 1.5 fF, mostly its coupling
to the follower lines), so it keeps off them. fire first ran under the input pair, and its edge
coupling into tail (0.57 fF) and cmp (0.30 fF) fired the 1.5 ke- hit twice at ff_hot; it now runs
over the pair's well.

**Refire after a release (fixed).** On the extracted block the retrigger bench saw an extra edge,
a refire about 1.4 ns after a release, at ff_hot (the schematic saw none). Moving fire away from
drive_low and VBP, halving fire's capacitance in the netlist and a fire inverter of twice the width
did not remove it. Hysteresis of about 17 mV (stacks of five VBN units in place of seven) removed it
at ff_hot but it appeared at tt, with the same 1.4 ns. A narrower switch (0.15 um) did not remove
it either. The cause is the switch itself: fire's falling edge at a release puts about 0.25 fC on
ITRIM_P through XMN6's channel and overlap, and a step down of ITRIM_P turns XMN4 on harder, which
is the direction of a hit. A half-size dummy XMN6D with both ends on ITRIM_P and its gate on DISC
takes that charge back, and the retrigger bench sees no extra edge at any corner. DISC reaches the
dummy on Metal3 beside fire's drop, which added about 0.1 ns to the 10 ke- delay. The 17 mV
hysteresis is kept as margin against the noise on a slow trailing edge, and the block's step bench
now starts 25 mV below VTH, outside the wider band.

Extracted figures from the clean-clone `.ci/run` named in the README, tt / ss_cold / ff_hot:
disc_delay 4.53 / 5.64 / 4.03 ns (6.20 / 7.56 / 5.56 before), 1.5 ke- ToA 10.7 / 14.6 / 9.2 ns
(20.0 / 24.1 / 19.2), the pile-up hit fires once at every corner, jitter 125 / 106 / 121 ps (131 /
147 / 118), comparator loop 112 / 145 / 138 deg, headroom 70 / -38 / 27 mV, untrimmed spread 365 /
382 / 338 e- (30 samples, 263 / 276 / 246 before, from the smaller OTA mirror). The block's step
delay on its own extracted netlist is 7.3 / 9.4 / 7.7 ns (signoff run of its configuration). The
15 ns budget for the 1.5 ke- hit is now met; the 3 ns budget at tt is still missed, and the
extracted wiring adds about 1.2 ns to the 10 ke- delay, most of it on `decision` and the follower
nodes. Runs of the same block with the first drawing of the trim DAC read 17.2 ns for the 1.5 ke-
hit at ss_cold, so the compact DAC's smaller capacitance on ITRIM_P and ITRIM_N is worth about
2.6 ns there.

## Release at the 1 ke- threshold

**A fired pixel let go on the flat end of the tail (fixed).** The benches used to set VTH at the
trip level plus 1 ke- times the 2 ke- peak gain, where the 50 % point of a hit lies at 1.16 to
1.37 ke-, because the comparator needs overdrive to fire within the CSA's short peak. At the 50 %
point of a 1.0 ke- hit, which every bench now uses, VTH sits only 20.3, 18.3 and 21.7 mV above the
static trip at tt, ss_cold and ff_hot (20.1 and 20.4 mV at ss and ff, 1.08 V, 70 C). The hysteresis
of two five-unit stacks was 16.3, 13.0 and 19.3 mV (18.7 and 19.7 mV at the two hot crossings),
because the VBN current follows the pair's gm and the input-referred step follows kT/q. A fired
pixel therefore let go only 0.7 to 5.3 mV above the baseline, where the Krummenacher tail hardly
moves. On the schematic at ff_hot every hit from 1.5 to 20 ke- gave two OUT pulses, the second
about 1 ns after the first fell. On the extracted block the 18 ke- hit at ff 1.08 V 70 C did so,
and at tt the threshold bench's release check failed (3.8 mV of release margin). The tot bench now
counts the pulses of every hit over 1.5 us (row single_pulse), and the threshold and dispersion
benches check where the comparator lets go (row release_clear, over 30 mismatch samples).

The fix is less hysteresis current, since the release level is VTH less the hysteresis and VTH is
fixed by the threshold. Attempts on the schematic, hysteresis at tt / ss_cold / ff_hot and release
margin over the five corners and crossings: 1. one stack of five units, 8.4 / 6.7 / 9.8 mV, margin
11.5 to 13.2 mV. 2. two stacks of eight, 10.2 / 8.2 / 12.1 mV, margin 9.1 to 11.2 mV. 3. one stack
of four (the same current as two stacks of eight in a quarter of the devices), 10.4 / 8.3 / 12.2
mV, margin 9.0 to 11.0 mV. All three gave one pulse a hit at all five corners. The third is kept,
as the largest step that keeps about 8 mV of margin (extracted) at the hot crossings. Extracted,
it gives one pulse a hit at every corner and crossing, ToT deviations of 2.35 / 1.75 / 2.80 %
(3.02 and 3.32 % at the hot crossings), 10.3 / 8.4 / 12.0 mV of hysteresis and 9.7 / 9.8 / 9.4 mV
of release margin (7.9 and 7.7 mV at ss and ff, 1.08 V, 70 C), and every one of 30 mismatch
samples lets go at least 0.2 ke- above the baseline at the three corners and the two hot
crossings (hysteresis sigma 0.47 mV). The jitter reads 142 ps at tt and 137 ps at ff_hot, because
the lower threshold meets the CSA's edge where it is slower.

**Noise on the release (fixed, fourth design of the hysteresis).** With the hysteresis sunk from
ITRIM_P, a release did not snap. Decision falls from VDD to the inverter's trip on a current that
grows with the overdrive, and once DISC began to rise, the removal of the hysteresis current had to
pass through the folded node, the cascode, the followers and their mirrors before it took hold. On
its way, DISC's edge kicked the OTA back toward firing: the extracted block coupled DISC 0.87 fF
onto VBP, 0.36 fF onto tail and 0.27 fF onto ITRIM_P (its run down to the dummy switch), and fire
ran beside drive_low, cmp and tail. In a noise-free 2 ke- release at ff_hot, cmp dipped 30 mV
toward firing and decision lingered near its trip for about 7 ns, long enough for CSAOUT's noise to
move by 10 mV and turn the release back. The retrigger bench's three 10 ke- hits could not resolve
that rate, so the bench now adds two trains of twelve noisy 2 ke- hits, and `make release-noise`
runs eight trains. Before the fix that long form counted extra OUT edges on 1 of 72 hits at tt, 2
of 72 at ff_hot, 2 of 72 at ff 1.08 V 70 C, 1 of 84 at ff 1.32 V -20 C and none of 84 at ss_cold
(its runs stopped at signoff's 30-minute limit after six or seven of the eight trains). Earlier
attempts on that design, a wider dummy switch (0.3 and 0.45 um), are described above.

The hysteresis now sits in the current comparator: a VBP-biased PMOS (1u/2.25u, about 0.45 uA)
sources into decision through a minimum PMOS switch gated by DISC, and the fire inverter, the VBN
stack, the OTA's switch and its dummy are gone. The loop decision, DISC, switch closes through one
inverter, and the OTA sees no switching edge. Attempts, on the old extracted core with the new
devices added to its netlist: 1. the switch on the source's side (between VDD and the current
source). The charge left on the source node kept flowing into decision for about 1.3 ns after DISC
rose, and decision still lingered at its trip. 2. the switch on decision's side. The lingering
halved, but DISC's old wiring still kicked cmp. 3. the same with the fire inverter, the dummy
switch and DISC's run to it removed, which the redrawn block does. Decision then passes its trip
without a rebound. With the noise doubled at ff_hot, 4 of 48 noisy 2 ke- hits refired on the old
design and 0 of 48 on the third attempt (same noise sequences, run outside the project). The
redrawn block couples DISC 0.02 fF onto VBP and nothing onto the OTA's nodes.

**Spread of the hysteresis on the decision node (fixed).** The first clean-clone run of this
design failed release_clear in mismatch sample 8 at all three corners: its hysteresis read 15.2 to
15.7 mV against about 10.5 mV nominal, so that pixel let go less than 0.2 ke- above the baseline.
Attempts, each with the dispersion bench on the extracted block: 1. the hysteresis source XMPHS at
four times the area (2u/4.5u). The hysteresis sigma stayed at 1.5 to 1.8 mV and four samples failed
at ss_cold, so the source was not the cause. A run of each device's VT offset by two sigma, without
mismatch, at ss_cold gave the cause: while fired, the decision copies carry the hysteresis current
and the keep current, so their ratio error scales the hysteresis. Per sigma of VT, XMN11 and
XMN12A/B (0.15u/0.3u) moved it by 0.59, 0.43 and 0.43 mV, XMP11 and XMP12A/B by 0.43, 0.26 and
0.26 mV, the OTA mirror by 0.12 mV and XMPHS by 0.09 mV. 2. XMN11/XMN12 at 0.3u/0.6u: sigma 1.5 mV,
one sample failed at ss_cold with 15.3 mV. 3. XMN11/XMN12 at 0.6u/1.2u, the same W/L: sigma 0.66 to
0.75 mV, all 30 samples pass at each corner. Larger PMOS copies too (0.9u/0.6u, on the schematic)
halved the sigma again, but slowed the fire so much that a sample failed at ss_cold with 11.3 mV,
so they stay at 0.45u/0.3u. The larger NMOS copies cost 0.4 ns of delay at 10 ke- and about 5 ps of
jitter at tt (140 ps, limit 150), and the untrimmed threshold spread fell from 340 to 410 e- to 260
to 290 e-. The 2u/4.5u source of attempt 1 was reverted: its gate carried the switch's edges onto
VBP, which the CSA shares, so the CSA's tail fell slower while the pixel was fired, ToT at 10 ke-
rose 14 ns and the model's ToT came out 7.2 % short at tt. The same run read -196 mV of headroom
at ff_hot: that was XMPHS, off with the switch at the balanced point but carrying 0.7 nA of the
switch's leakage, above the bench's 0.5 nA floor for a conducting device; the headroom bench now
leaves the hysteresis source out by its net. The planted Krummenacher-mirror fault also stopped
the model bench at ss_cold, because its 20 ke- tail did not come within 3 mV of the baseline in
its record; such a tail is now compared to the record's end, so the fault fails the model row. With
the larger copies, `make release-noise` counted no extra edge in 96 noisy 2 ke- hits at each of tt,
ss_cold, ff_hot and both ff crossings (commit 711564d, extracted), and the solver stop of the
earlier run at ff 1.32 V -20 C did not recur.

**The model's discharge rate (fixed).** The faster release put the model's ToT 6.9 % short of the
transistors at ff_hot (limit 5 %), where it had been 4.6 % short. The release delays of model and
transistors agreed within 1.1 ns. The error came from the CSA's tail: with IK from the bias branch
and Cf from the incremental gain, the model discharged 5 % faster than the CSA and crossed the
release level 16 ns early. The old release had hidden part of that by a longer fitted delay. The
model bench now fits a scale of IK so that the model's own equation follows the tails of a 5 ke- and
a 20 ke- hit, from 20 ns after each hit down to 3 mV above the baseline (0.986, 0.992 and 0.954 at
tt, ss_cold and ff_hot, 0.5 to 0.8 mV rms). It keeps the scale within 0.7 to 1.3, so the planted
slip of the Krummenacher's leakage mirror, whose tails fall far slower than its IK, still fails the
model row at every corner.

**Operating points in the CSA's other DC state (fixed in the benches).** The CSA has more than one
DC state. At ff with passives wcs every other operating point with VTH resting at 0.6 V landed
with CSAOUT near 0.98 V, so half the trials of the threshold search "fired" and the threshold
bench's separate gain run read 7.4 mV/ke- instead of 24. In one mismatch sample at ff_hot the same
happened with VTH resting 0.2 V above the trip. The search's trials now rest 0.2 V above the trip
and each one's CSAOUT before the hit is checked against the baseline (at most 2 mV away), the gain
hit of the threshold and dispersion benches runs at the end of the search's own transient, and
the release check is repeated from VTH at 0.6 V when its run starts away from the baseline.

# Model and test mode

## Model

The model bench (`measure/model.py`) compares the model's ToT at 10 ke- with a channel transient
at the same corner. Figures are from the schematic CSA and bias with the extracted discriminator
and trim DAC.

**ToT 2.7 % off at tt (fixed, attempt 1).** With one gain taken from the difference of two hits,
Cf as charge over that gain, the knee from the net current into IN and no lag, the model's ToT was
7 ns long. Below about 30 mV the transistors' tail decays faster, because the Krummenacher pair's
tail node lags CSAOUT by about 9 ns. The model now holds that lag, measured from a CSAOUT triangle
on the CSA with IN held.

**ToT 1.9 % off at tt (fixed, attempt 2).** With the lag in, the model was 5 ns short and its level
about 2 % low from the start. The CSA compresses, so the secant gain at 10 ke- (21.9 mV/ke-) lies
above the incremental gain (21.4 mV/ke-). The step now uses the secant gain, and Cf is the charge
over the incremental gain. The error is then 0.29 % at tt, 0.87 % at ss_cold and 1.00 % at ff_hot.

**Knee sweep in the other bias state (fixed).** One point of the knee's DC sweep at ss_cold did not
converge at reltol 1e-4, and gmin stepping put the bias into its second state for that point (VBL
0.352 V instead of 0.425 V). The sweep runs at reltol 1e-3, and the bench refuses a sweep whose VBL
moves by more than 1 mV or whose tanh fit leaves a residual above 2 % of the swing.

**Lag estimate biased (fixed).** A linearised estimator read 8.3 ns for a synthetic lag of 9 ns.
The lag is now fitted by simulating the lag itself, which recovers it within 1 %.

**What the model needs.** Without the discriminator's hysteresis the model's ToT at tt falls from
261.3 to 222.8 ns, without the pair's lag it rises to 274.4 ns, and without the edge delays it falls
to 240.4 ns, so all three stay in.

## Test mode at transistor level

The testmode bench runs `test_mode` in Icarus through d_cosim with the extracted discriminator and
trim DAC. With the threshold at the 50 % point of a 1.0 ke- hit it counts 4 of 4 at every corner
(ToA 5.32, 6.54 and 4.72 ns after the injecting edge at tt, ss_cold and ff_hot).

**One analysis a process (fixed).** Icarus's engine runs once for each ngspice process, and even an
operating point counts. With the threshold set-up in its own analyses, the burst's analysis printed
"This VVP simulation has already run and can not be reused" and ngspice hung. The set-up and the
burst now share one 46.75 us transient, paused and resumed at stop points.

**Breakpoints lost at the pauses (fixed).** Sources whose times were changed by `alter` at a pause
lost their breakpoints, the 1 ns gain hit was stepped over (gain read as 2e-10 V/e-), the threshold
sat at the trip level and OUT stayed high: 0 hits at tt. Every edge now comes from a schedule
written before the run, and only levels are altered at the pauses.

**Gain read 2.8 % high (fixed).** Under a 10 ns or 1 ns step ceiling the 2 ke- peak read 0.45336 V
against 0.45194 V with 0.2 ns steps. The hit is a PWL source with breakpoints every 0.1 ns through
the pulse and every 0.2 ns for 10 ns after it, which reads 0.45182 V. The threshold bench's gain
hit now has the same corners, at the end of its search transient.

**Ramp held the discriminator fired.** A trip ramp that ran down to 100 mV below the baseline left
the discriminator fired for about 10 us. The ramp now stops at the trip.

**Threshold search in the one transient.** The bench runs the threshold search of the other benches
with its ten trials in 2 us slots from 20 us. Each slot is timed from its start as a trial of the
other benches is timed from zero, and the burst begins at 40.2 us. The search made the bench about
12 s longer (49 to 52 s against 37 to 38 s a corner, three corners at once).

**Baseline drift between trials (fixed in the bench).** Each 1.0 ke- hit leaves CSAOUT about 20 uV
low, and the leakage compensation takes that back with a time constant near 30 us. A fired trial
leaves it some 30 uV lower still after 1 us, which is gone within 3 us. With 1 us slots CSAOUT sat
up to 0.2 mV low in the last trials, and the search ended 0.15, 0.08 and 0.17 mV below the channel
bench at tt, ss_cold and ff_hot. A stop at the start of each slot now adds CSAOUT's departure from
its resting level to the trial's VTH, and the two benches agree within 0.05 mV.

**Trial hits read high under a 2 ns ceiling (fixed).** A plain 1 ns pulse under the trials' 2 ns
step ceiling read the 1.0 ke- peak 3 % high at tt (26.07 against 25.27 mV with a 0.1 ns ceiling),
which put every bench's threshold 0.3 mV (12 e-) above the 50 % point. Every trial hit, here and in
`benches/half_point.inc`, now has corners every 0.1 ns through the pulse and every 0.2 ns through
the CSA's rise, as the gain hit has. That reads 25.23 mV at 0.7 s a trial, where a 0.2 ns ceiling
took 4.6 s, and both benches then set 0.4208 V at tt.

## Logic bench

**Trim step against the model's LSB (fixed in the bench).** With the channel model in the loop, one
trim code moved the S-curve's 50 % point by 81.2 e-, against the model's LSB of 57.7 e-. The
model's threshold for an injected pulse without noise is 1727 e- (its threshold parameter is
1152 e-), because near threshold the pulse must stay above the firing level for about 30 ns of
discriminator delay while the CSA discharges, and one code is then 82.2 e- of injected charge. The
bench now checks the 50 % point and the step of one code against the model's own threshold without
noise, found by bisection with bursts of one.

**Bench time.** At its 50 ps step the model took about 23 minutes in the logic bench. The bench
runs it with 0.5 ns steps (2.4 minutes), which raised the 50 % point by 14 e- (0.8 %) and moved the
width and the step of one code by less than 1.5 e-.

**Icarus and `$isunknown`.** Icarus 13 returned 1 for `$isunknown` of a concatenation of known
values, so the reset test checks each output on its own.

**The model's threshold lies above the transistors'.** The model's threshold without noise for an
injected pulse (1727 e- at tt) lies well above the transistors', where a 1.5 ke- hit fires with the
threshold trimmed to 1 ke-. Two parts of the model make it so. It takes one gain, the secant gain
of a 10 ke- hit (21.9 mV/ke- at tt), while a small hit peaks higher (25.2 mV/ke- for 2 ke-, which
the benches use to set the threshold), and it fires only while CSAOUT stays above the threshold for
the whole delay of its overdrive. The S-curve's width agrees with ENC and the step of one code with
the model's own threshold, which is what the logic bench checks, but the model's 50 % point is not
a prediction of the transistors' threshold.
