# leotimingfrontend

leotimingfrontend is one pixel channel of a hybrid pixel readout chip for timing trackers and
photon-counting X-ray cameras, in IHP SG13G2 on sg13_lv devices at 1.2 V (1.08 to 1.32 V, -20 to
70 C). It turns the charge of a 110 fF sensor into a digital pulse whose rising edge is the time of
arrival (ToA) and whose width is the time over threshold (ToT). Its main figure is 150 ps rms of
jitter at 10 ke-. The discriminator is current-based: a folded-cascode OTA drives a Traff current
comparator whose followers carry a standing current, so that its comparison node stays resistive
at balance, and the decision is taken where mirrored copies of the two followers' drain currents
cross, which is at zero OTA current. A 5-bit-plus-sign current DAC, whose unit is copied from the
OTA tail's own device, trims each pixel's threshold, and an injection capacitor lets a tester read
threshold and noise pixel by pixel.

```
          VINJ  INJECT                      VTH         TRIM[4:0], TRIM_SIGN
            |     |                          |              |
       +----+-----+---+                      |       +------+-----+
       |  injection   |                      |       |  trim_dac  |   drawn
       +------+-------+                      |       +---+----+---+
              | CINJ 5 fF                    |           |    |  ITRIM_P / ITRIM_N
   sensor     v                              v           v    v
   110 fF ----+--> IN [ csa ] CSAOUT ---> [ discriminator           ] DISC --> sg13g2_inv_1 --> OUT
   1 nA leak           Cf 6 fF             [ folded-cascode OTA      ]   drawn                   |
   current pulse       Krummenacher        [  -> Traff comparator    ]                    hit    v
                        ^                                ^                     +------------------+
                        |  VBP VBN VCP VCN VBK VBL       |                     | test_mode (RTL)  |
                    +---+--------------------------------+---+                 | bursts on INJECT |
                    |  bias: beta multiplier on rppd,        |                 | hit counter      |
                    |  cascode mirrors, start-up             |                 +------------------+
                    +----------------------------------------+
```

The pixel (`circuits/pixel.spice`) holds the CSA, the discriminator, the trim DAC, the injection and
the output inverter. The channel (`circuits/channel.spice`) is one bias and one pixel. The bias drives
gates only, so a later 2x2 island can share it. The discriminator and the trim DAC are drawn by
`layout/draw_core.py` from the PDK's PCells, and the channel's benches run on their extracted
netlists. The test-mode logic (`rtl/test_mode.sv`) fires bursts on INJECT through a stdcell buffer
and counts the hits on OUT, and `model/channel_model.sv` is a real-number model of the channel whose
parameters come from block simulations at each corner.

## Results

The tables come from `signoff sim` runs of commit 711564d on 2026-12-23 (each bench of
`signoff/channel.toml` at its corners, and `signoff run` of the drawn blocks), at the three locked
corners: tt (1.2 V, 27 C), ss_cold (ss, 1.08 V, -20 C, resistors and capacitors at their worst
case) and ff_hot (ff, 1.32 V, 70 C, best case). The clean-clone `.ci/run` named below ran the same
benches on the same design. The view column says which netlists a figure comes from. "Extracted"
rows of the channel ran on the extracted discriminator and trim DAC (Magic, capacitance only) with
the CSA, the bias and the injection from their schematics, "block" rows ran on one extracted block
alone, and the model row compares the real-number model with an extracted transient. Dispersion
rows take 30 fixed-seed mismatch samples. Rows marked "own" are the project's own rows beside the
specification's.

The threshold of 1 ke- is the 50 % point of a noise-free 1.0 ke- hit: every bench finds the trip
level of VTH, then bisects VTH until a 1.0 ke- hit sits at the edge of firing (see the datasheet's
"Setting the threshold"). The threshold bench does this at the trim code it chose.

| Row | Limit | tt | ss_cold | ff_hot | View | State |
|---|---|---|---|---|---|---|
| Hits for one 10 ke- sensor hit | exactly 1 | 1 | 1 | 1 | extracted | met |
| Burst of 4 injected 10 ke- pulses, counted by the test-mode logic | 4 | 4 | 4 | 4 | extracted | met |
| 1.5 ke- hit, threshold trimmed to 1 ke- | fires once | 1 | 1 | 1 | extracted | met |
| 0.5 ke- hit, threshold trimmed to 1 ke- | never fires | 0 | 0 | 0 | extracted | met |
| Dispersion after trim (e- rms) | 50 | 12.0 | 13.8 | 16.2 | extracted | met |
| Dispersion before trim (e- rms) | printed | 280 | 294 | 260 | extracted | printed |
| Jitter at 10 ke- (ps) | 150 (80 stretch) | 140 | 124 | 133 | extracted | met, stretch missed |
| ENC at 110 fF (e- rms) | 200 | 127 | 118 | 135 | extracted | met |
| Time walk, 2 to 29 ke- (ns) | 20 (10 stretch) | 3.9 | 4.5 | 3.7 | extracted | met, stretch met |
| ToT deviation from a line, 2 to 20 ke- (% of range) | 5 | 2.65 | 2.04 | 3.09 | extracted | met |
| Idle power (uW) | 48 | 40.0 | | | extracted | met |
| CSA phase margin (deg) | 55 | 66.3 | 65.6 | 67.4 | extracted | met |
| Bias starts after 1 us and 100 us ramps | started | 1 | 1 | 1 | extracted | met |
| Model's ToT at 10 ke- against the transistors (%) | 5 | 2.25 | 0.43 | 2.89 | model, extracted | met |
| Logic bench failures, unknown outputs after reset | 0, 0 | 0, 0 | | | RTL and model | met |
| Flow: routing violations, worst slack slow and fast (ns) | 0, 0, 0 | 0, 0.296, 0.124 | | | routed | met |
| Hits of 1.5, 2, 4, ... 20 ke- not giving exactly one OUT pulse within 1.5 us (own) | 0 | 0 | 0 | 0 | extracted | met |
| Mismatch samples letting go less than 0.2 ke- above the baseline (own) | 0 of 30 | 0 | 0 | 0 | extracted | met |
| 1.5 ke- hit 1 us after 29 ke- (own) | fires once | 1 | 1 | 1 | extracted | met |
| 0.5 ke- hit 1 us after 29 ke- (own) | never fires | 0 | 0 | 0 | extracted | met |
| Extra or missing OUT edges, three noisy 10 ke- hits (own) | 0 | 0 | 0 | 0 | extracted | met |
| Extra or missing OUT edges, two trains of twelve noisy 2 ke- hits (own) | 0 | 0 | 0 | 0 | extracted | met |
| VDD step at idle, as charge (e-/mV, own) | 5 | 4.8 | 4.6 | 4.5 | extracted | met |
| Hits from a 20 mV VDD step (own) | 0 | 0 | 0 | 0 | extracted | met |
| Comparator loop phase margin (deg, own) | 45 | 112 | 140 | 138 | extracted | met |
| Smallest Vds - Vdsat of sources and cascodes (mV, own) | 50 | 71 | **-37** | **27** | extracted | pending |
| Discriminator alone, delay for a step from 25 mV below to 15 mV above VTH (ns, own) | 15 | 9.9 | 11.5 | 8.9 | block | met |
| Trim DAC alone, full scale over 31 units (own) | 0.97 to 1.03 | 0.993 | 0.982 | 0.980 | block | met |
| Trim DAC alone, +31 over -31 (own) | 0.97 to 1.03 | 1.000 | 1.000 | 1.000 | block | met |

Printed beside the rows by the same runs (extracted). signoff's own table calls the channel's
rows "schematic", because the CSA, the bias and the injection have no layout; its run line names
them as the only blocks taken from the SPICE netlist.

| Figure | tt | ss_cold | ff_hot | Budget |
|---|---|---|---|---|
| VTH above the trip level for a 1 ke- threshold (mV) | 18.3 | 17.0 | 19.7 | |
| Hysteresis, VTH ramped up from the fired state (mV) | 10.5 | 9.1 | 11.9 | |
| Hysteresis spread over 30 mismatch samples (mV rms) | 0.69 | 0.75 | 0.66 | |
| Release level above the baseline at the 1 ke- threshold (mV) | 7.9 | 7.9 | 7.8 | |
| CSA rise, 10 to 90 % at 10 ke- (ns) | 2.75 | 2.98 | 2.66 | 5 |
| CSA slope at the 1 ke- crossing (mV/ns) | 69.9 | 60.9 | 76.0 | 50 |
| CSA loop crossover (MHz) | 86.2 | 80.7 | 89.0 | 80 |
| Noise at CSAOUT (mV rms) | 3.22 | 2.77 | 3.66 | 3 |
| Jitter from CSAOUT alone (ps) | 52.0 | 49.1 | 55.9 | 60 |
| Delay from CSAOUT crossing VTH to DISC at 10 ke- (ns) | 4.78 | 5.83 | 4.26 | 3 at tt |
| ToA of the 1.5 ke- hit after CSAOUT crosses VTH (ns) | 10.0 | 12.3 | 9.0 | 15 |
| ToT at 10 ke- (ns) | 285 | 388 | 227 | |
| Trim LSB (e-) | 46.5 | 36.8 | 59.2 | |
| ToA of the 4 test-mode pulses after the injecting edge (ns) | 5.55 | 6.80 | 4.92 | |
| Krummenacher knee, fitted (mV) | 67.5 | 55.3 | 79.4 | |
| Baseline shift from 1 nA of leakage (mV) | 3.9 | 4.8 | 3.3 | 10 |

The drawn discriminator passes DRC with no error and matches its schematic in LVS, and the planted
fault that wires one input-pair finger to the other input fails its LVS. Its configuration and the
trim DAC's end SIGNOFF PASS. Every part of N+ active in the drawn blocks lies within 20 um of a
substrate tie, as LU.b asks (15.7 um at most in the trim DAC and 8.6 um in the discriminator,
`make ties` on the drawn layout of commit 6821b05, since signoff's DRC applies the rule per shape),
and a planted copy of the layout script without the trim DAC's left tie reads 27.9 um and fails it
(`tests/test_tie_reach.py`). The discriminator covers 673 um2 and the trim DAC 420 um2 (`signoff
run` of each on commit 6821b05, drawn layout), against an aim of 400 um2 each. The pictures
`doc/layout_discriminator.png` and `doc/layout_trim_dac.png` are made by `make plots` from the
built GDS.

The planted slip of the Krummenacher's leakage mirror (1:2) fails the model row, and the planted
early end of the burst counter fails the logic bench, as both must.

With the CSA's noise added in the transient, `make release-noise` counted no second OUT edge in 96
hits of 2 ke- at each of tt, ss_cold, ff_hot, ff 1.08 V 70 C and ff 1.32 V -20 C
(`doc/release_noise.md`, extracted, commit 711564d). The retrigger bench in CI runs two of those
trains and three 10 ke- hits at each corner.

Open items, each with its figure in `signoff/pending`: several current sources and cascodes of the
discriminator keep less than 50 mV of headroom at ss_cold and ff_hot; the jitter misses the 80 ps
stretch figure; and the plan's budgets for the discriminator's delay (3 ns at tt), ENC (120 e-),
the noise at CSAOUT (3 mV), the ToT deviation at tt and ff_hot and the Krummenacher current, and
the 400 um2 area aim of both drawn blocks, are missed. `doc/design_notes.md` records the attempts
on each. The crossings of the supply, temperature and passive corners are in `doc/crossings.md`
(`make crossings` on commit 1576621, extracted): every row holds at each of the five crossings but
the headroom, and the noisy release at two more crossings is in `doc/release_noise.md`.

The whole of `.ci/run` (which calls `make test`) on a clean clone of commit 6912428 with an empty
HOME took 28 min 31 s of wall time and 139 min of CPU time (8256 s user, 74 s system) on this
8-core machine, against a budget of 140, and exited 0, ending SIGNOFF OPEN for the channel (its one failing row, headroom,
stands in `signoff/pending`) and SIGNOFF PASS for the discriminator and the trim DAC. Its figures
match the rows of the first table above.

## Using it

| Command | What it does |
|---|---|
| `make` | runs the channel bench (one 10 ke- sensor hit and one 10 ke- injection) at tt and prints ToA and ToT |
| `make bench BENCH=jitter CORNER=ss_cold` | runs one bench at one corner |
| `make layout` | draws the discriminator and the trim DAC into `build/gds/` |
| `make ties` | reads from the built GDS how far each part of N+ active lies from a substrate tie (20 um allowed) |
| `make cosim` | compiles the test-mode logic for the testmode bench's d_cosim run |
| `make logic` | runs the logic bench (test_mode and the channel model in Icarus) |
| `make flow` | runs test_mode through the PDK's stock OpenROAD flow and prints violations and slacks |
| `make test` | runs the measurement tests, prints `signoff/pending`, draws the layout and checks its substrate ties, compiles the logic, and runs `signoff run` on every configuration in `signoff/` |
| `make crossings` | runs each block's shortest bench at the crossings of the ranges and writes `doc/crossings.md` (outside CI) |
| `make release-noise` | runs eight trains of twelve noisy 2 ke- hits at the three corners and at ff 1.08 V 70 C and ff 1.32 V -20 C, and writes `doc/release_noise.md` (outside CI) |
| `make plots` | writes the pictures of the drawn blocks into `doc/` |
| `make curves` | runs the tot bench at the three corners and writes the datasheet's ToT and ToA curves into `doc/` (outside CI) |

`make test` is the test command, and CI runs it through `.ci/run`.

The project needs `signoff`, the sign-off tool installed on the machine, besides ngspice 45, the
IHP SG13G2 PDK under `$PDK_ROOT`, KLayout's Python module with the PDK's PCells (`$PYTHON_EXE`),
Magic and netgen (which `signoff` runs for LVS and extraction), Icarus Verilog (the logic bench,
the model bench and the d_cosim run), OpenROAD with its flow scripts in `$FLOW_HOME`, and Python 3
with NumPy, pytest and matplotlib. The last line that `signoff` prints is its verdict, and only
SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item stands in `signoff/pending`
with its reason. The channel is OPEN today, and the discriminator and the trim DAC are PASS.

## Files

| Folder | Contents |
|---|---|
| `circuits/` | one SPICE subcircuit a block (`csa`, `discriminator`, `trim_dac`, `injection`, `bias`), and `pixel`, `channel` above them |
| `rtl/` | `test_mode.sv`, the test-mode logic |
| `model/` | `channel_model.sv`, the real-number model of the channel |
| `benches/` | ngspice decks, the shared bench frame (sources with real impedance, sensor, next stage), the blocks' own decks, the d_cosim wrapper, the model's and the logic's Icarus testbenches and the crossings script |
| `measure/` | code that turns simulator output into figures, the command benches (threshold, dispersion, jitter, comparator loop, headroom, model, logic), the datasheet curves and the substrate-tie reach of the drawn blocks |
| `flow/` | the OpenROAD configuration of `test_mode` and its run script |
| `layout/` | `draw_core.py`, which draws the discriminator and the trim DAC, and the picture generator |
| `tests/` | tests of the measurement code, and the planted faults |
| `signoff/` | `channel.toml` with the locked `channel.limits.toml`, the drawn blocks' configurations, the crossings configuration and the pending list |
| `doc/` | datasheet, design review table, design notes, crossings record, curves and layout pictures |
