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
   1 nA leak           Cf 6 fF             [ folded-cascode OTA      ]   drawn
   current pulse       Krummenacher        [  -> Traff comparator    ]
                        ^                                ^
                        |  VBP VBN VCP VCN VBK VBL       |
                    +---+--------------------------------+---+
                    |  bias: beta multiplier on rppd,        |
                    |  cascode mirrors, start-up             |
                    +----------------------------------------+
```

The pixel (`circuits/pixel.spice`) holds the CSA, the discriminator, the trim DAC, the injection and
the output inverter. The channel (`circuits/channel.spice`) is one bias and one pixel. The bias drives
gates only, so a later 2x2 island can share it. The discriminator and the trim DAC are drawn by
`layout/draw_core.py` from the PDK's PCells, and the channel's benches run on their extracted
netlists.

## Results

The table comes from `.ci/run` (which calls `make test`) on a clean clone on 2026-12-22 at
03:50 UTC, at the three locked corners: tt
(1.2 V, 27 C), ss_cold (ss, 1.08 V, -20 C, resistors and capacitors at their worst case) and
ff_hot (ff, 1.32 V, 70 C, best case). The view column says which netlists a figure comes from.
"Extracted" rows of the channel ran on the extracted discriminator and trim DAC (Magic,
capacitance only) with the CSA, the bias and the injection from their schematics; "block" rows ran
on one extracted block alone. Dispersion rows take 30 fixed-seed mismatch samples. Rows marked
"own" are the project's own rows beside the specification's.

| Row | Limit | tt | ss_cold | ff_hot | View | State |
|---|---|---|---|---|---|---|
| Hits for one 10 ke- sensor hit | exactly 1 | 1 | 1 | 1 | extracted | met |
| 1.5 ke- hit, threshold trimmed to 1 ke- | fires once | 1 | 1 | **0** | extracted | pending |
| 0.5 ke- hit, threshold trimmed to 1 ke- | never fires | 0 | 0 | 0 | extracted | met |
| Dispersion after trim (e- rms) | 50 | 15.5 | 11.6 | 19.4 | extracted | met |
| Dispersion before trim (e- rms) | printed | 277 | 301 | 252 | extracted | printed |
| Jitter at 10 ke- (ps) | 150 (80 stretch) | 131 | 147 | 118 | extracted | met, stretch missed |
| ENC at 110 fF (e- rms) | 200 | 128 | 119 | 135 | extracted | met |
| Time walk, 2 to 29 ke- (ns) | 20 (10 stretch) | 7.0 | 8.2 | 6.6 | extracted | met, stretch met |
| ToT deviation from a line, 2 to 20 ke- (% of range) | 5 | 3.2 | 2.5 | 3.8 | extracted | met |
| Idle power (uW) | 48 | 39.3 | | | extracted | met |
| CSA phase margin (deg) | 55 | 66.0 | 65.3 | 67.0 | extracted | met |
| Bias starts after 1 us and 100 us ramps | started | 1 | 1 | 1 | extracted | met |
| 1.5 ke- hit 1 us after 29 ke- (own) | fires once | 1 | 1 | **0** | extracted | pending |
| 0.5 ke- hit 1 us after 29 ke- (own) | never fires | 0 | 0 | 0 | extracted | met |
| Extra or missing OUT edges, three noisy 10 ke- hits (own) | 0 | 0 | 0 | 0 | extracted | met |
| VDD step at idle, as charge (e-/mV, own) | 5 | 4.7 | 4.5 | 4.5 | extracted | met |
| Hits from a 20 mV VDD step (own) | 0 | 0 | 0 | 0 | extracted | met |
| Comparator loop phase margin (deg, own) | 45 | 129 | 122 | **none** | extracted | pending |
| Smallest Vds - Vdsat of sources and cascodes (mV, own) | 50 | **23** | **-55** | **-45** | extracted | pending |
| Discriminator alone, delay for a 30 mV step (ns, own) | 15 | 13.7 | **15.4** | 13.3 | block | pending |
| Trim DAC alone, full scale over 31 units (own) | 0.97 to 1.03 | 0.993 | 0.982 | 0.980 | block | met |
| Trim DAC alone, +31 over -31 (own) | 0.97 to 1.03 | 1.000 | 1.000 | 1.000 | block | met |

Printed beside the rows by the same run (extracted). signoff's own table calls the channel's
rows "schematic", because the CSA, the bias and the injection have no layout; its run line names
them as the only blocks taken from the SPICE netlist.

| Figure | tt | ss_cold | ff_hot | Budget |
|---|---|---|---|---|
| CSA rise, 10 to 90 % at 10 ke- (ns) | 2.81 | 3.04 | 2.67 | 5 |
| CSA slope at the 1 ke- crossing (mV/ns) | 70.2 | 61.1 | 77.0 | 50 |
| CSA loop crossover (MHz) | 87.3 | 81.5 | 90.9 | 80 |
| Jitter from CSAOUT alone (ps) | 43.8 | 42.0 | 46.3 | 60 |
| Delay from CSAOUT crossing VTH to DISC at 10 ke- (ns) | 6.34 | 7.75 | 5.67 | 3 at tt |
| ToA of the 1.5 ke- hit after CSAOUT crosses VTH (ns) | 21.8 | 27.6 | no hit | 15 |
| Trim LSB (e-) | 48.9 | 39.3 | 61.5 | |

The drawn discriminator passes DRC with no error and matches its schematic in LVS, and the planted
fault that wires one input-pair finger to the other input fails its LVS. The drawn trim DAC passes
DRC and LVS too, and its configuration ends SIGNOFF PASS. The discriminator covers 563 um2 and the
trim DAC 1806 um2, against an aim of 400 um2 each (pictures: `doc/layout_discriminator.png`,
`doc/layout_trim_dac.png`, made by `make plots` from the built GDS).

The wiring of the drawn comparator slows its decision: the 1.5 ke- hit that fires within 11 to
16 ns on the schematic arrives 22 to 28 ns after the crossing on the extracted netlist and is lost
at ff_hot. The comparator loop has no crossover at ff_hot, where its output cascode leaves
saturation. `doc/design_notes.md` records the attempts on each, and `signoff/pending` lists every
open item with its figure. Rows of the test-mode logic, the model and the OpenROAD flow are not
built yet. The crossings of the supply, temperature and passive corners are in `doc/crossings.md`.

The whole of `.ci/run` (which calls `make test`) took 9 min 28 s of wall time and 57 min of CPU
time (3383 s user, 29 s system) on a clean clone with an empty HOME on this 8-core machine,
ending SIGNOFF OPEN for the channel and the discriminator and SIGNOFF PASS for the trim DAC.

## Using it

| Command | What it does |
|---|---|
| `make` | runs the channel bench (one 10 ke- sensor hit and one 10 ke- injection) at tt and prints ToA and ToT |
| `make bench BENCH=jitter CORNER=ss_cold` | runs one bench at one corner |
| `make layout` | draws the discriminator and the trim DAC into `build/gds/` |
| `make test` | runs the measurement tests, prints `signoff/pending`, draws the layout, and runs `signoff run` on every configuration in `signoff/` |
| `make crossings` | runs each block's shortest bench at the crossings of the ranges and writes `doc/crossings.md` (outside CI) |
| `make plots` | writes the pictures of the drawn blocks into `doc/` |

`make test` is the test command, and CI runs it through `.ci/run`.

The project needs `signoff`, the sign-off tool installed on the machine, besides ngspice 45, the
IHP SG13G2 PDK under `$PDK_ROOT`, KLayout's Python module with the PDK's PCells (`$PYTHON_EXE`),
Magic and netgen (which `signoff` runs for LVS and extraction), and Python 3 with NumPy and pytest.
The last line that `signoff` prints is its verdict, and only SIGNOFF PASS is signed off. SIGNOFF
OPEN means that every failing item stands in `signoff/pending` with its reason. The channel and the
discriminator are OPEN today, and the trim DAC is PASS.

## Files

| Folder | Contents |
|---|---|
| `circuits/` | one SPICE subcircuit a block (`csa`, `discriminator`, `trim_dac`, `injection`, `bias`), and `pixel`, `channel` above them |
| `benches/` | ngspice decks, the shared bench frame (sources with real impedance, sensor, next stage), the blocks' own decks and the crossings script |
| `measure/` | code that turns simulator output into figures, and the command benches (threshold, dispersion, jitter, comparator loop, headroom) |
| `layout/` | `draw_core.py`, which draws the discriminator and the trim DAC, and the picture generator |
| `tests/` | tests of the measurement code, and the planted faults |
| `signoff/` | `channel.toml` with the locked `channel.limits.toml`, the drawn blocks' configurations, the crossings configuration and the pending list |
| `doc/` | design review table, design notes, crossings record, layout pictures |
