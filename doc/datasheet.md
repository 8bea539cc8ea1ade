# leotimingfrontend pixel channel

leotimingfrontend is one pixel channel of a hybrid pixel readout chip for timing trackers and
photon-counting X-ray cameras, in IHP SG13G2 on sg13_lv devices. It integrates the charge of a
110 fF sensor in a charge-sensitive amplifier (CSA) with a Krummenacher constant-current reset, and
a current-based discriminator turns the CSA pulse into one digital pulse on OUT. The rising edge of
OUT is the time of arrival (ToA) and its width is the time over threshold (ToT), which grows
linearly with the charge. A 5-bit-plus-sign DAC trims each pixel's threshold, and a 5 fF injection
capacitor with the test-mode logic lets a tester read threshold and noise pixel by pixel.

Every figure here comes from the project's own benches on the extracted discriminator and trim DAC
(Magic, capacitance only) with the CSA, the bias and the injection from their schematics, unless it
says model or RTL. The runs are the `signoff sim` runs of commit 711564d named in the README's results, at the
three locked corners: tt (tt, 1.2 V, 27 C), ss_cold (ss, 1.08 V, -20 C, resistors and capacitors
worst case) and ff_hot (ff, 1.32 V, 70 C, best case).

## Features

- 140 ps rms jitter at 10 ke- at tt, 124 to 133 ps at the other corners, with a 1 ke- threshold
- ENC of 118 to 135 e- rms at 110 fF
- time walk of 3.7 to 4.5 ns from 2 to 29 ke-
- ToT within 3.1 % of a straight line from 2 to 20 ke-, one OUT pulse a hit from 1.5 to 20 ke-,
  also with the CSA's noise: no second edge in 96 noisy 2 ke- hits at each corner and at ff, 70 C,
  1.08 V and ff, -20 C, 1.32 V
- threshold dispersion of 12 to 16 e- rms after trim
- 40.0 uW idle at tt, from one 1.2 V supply
- a test mode that fires bursts of injections and counts the hits, in synthesisable SystemVerilog

## Block diagram

```
          VINJ  INJECT                      VTH         TRIM[4:0], TRIM_SIGN
            |     |                          |              |
       +----+-----+---+                      |       +------+-----+
       |  injection   |                      |       |  trim_dac  |
       +------+-------+                      |       +---+----+---+
              | CINJ 5 fF                    |           |    |  ITRIM_P / ITRIM_N
   sensor     v                              v           v    v
   110 fF ----+--> IN [ csa ] CSAOUT ---> [ discriminator           ] DISC --> sg13g2_inv_1 --> OUT
                       Cf 6 fF             [ folded-cascode OTA      ]
                       Krummenacher        [  -> Traff comparator    ]
                        ^                                ^
                    +---+--------------------------------+---+
                    |  bias: beta multiplier on rppd,        |
                    |  cascode mirrors, start-up             |
                    +----------------------------------------+
```

The discriminator's OTA compares CSAOUT with VTH and drives a Traff current comparator. Its two
followers carry a standing current of about 0.2 uA, so the comparison node stays resistive at
balance, and the decision is taken where mirrored copies of the two followers' drain currents
cross, which is at zero OTA current. While the pixel is fired, a switch on DISC lets a small
VBP-biased current into the decision node, so the OTA's current must reverse by that much before
the pixel lets go. This gives about 10.5 mV of hysteresis (9 mV at ss_cold, 12 mV at ff_hot), and
at a 1 ke- threshold a fired pixel lets go some 8 mV above the baseline, where the CSA's tail still
falls. The hysteresis loop closes through the output inverter alone, so a release completes at the
decision node within a few ns of starting, and no switching edge reaches the OTA. While fired, the
NMOS decision copies carry the hysteresis current, so they are drawn at 0.72 um2 each to hold the
hysteresis spread to about 0.7 mV rms.

## Pins

| Pin | Direction | Function |
|---|---|---|
| IN | analog in | sensor node; the sensor's charge, capacitance and leakage sit here |
| IN_GATE | analog in | gate of the CSA's input device, tied to IN (brought out for the CSA loop's stability probe) |
| FB_OUT, FB_IN | analog | the comparator's internal loop, tied to each other (brought out for its stability probe) |
| VTH | analog in | global threshold reference, shared by the pixels |
| VINJ | analog in | injection amplitude, 32 mV per ke- on 5 fF |
| INJECT | digital in | injection strobe; idles low, and its falling edge injects electron-like charge |
| TRIM0 to TRIM4 | digital in | trim magnitude, binary, TRIM0 the LSB |
| TRIM_SIGN | digital in | trim sign; a positive code raises the threshold |
| OUT | digital out | high from the ToA to the end of the ToT; drives one sg13g2_inv_1 |
| VDD, VSS | supply | 1.08 to 1.32 V |

The test-mode logic (`test_mode`) has these ports:

| Port | Direction | Function |
|---|---|---|
| clk | in | 40 MHz |
| rst_n | in | asynchronous reset, active low; clears the counter and the capture flop |
| test_en | in | enables the test mode; low stops a burst and keeps INJECT low |
| start | in | starts a burst when test_en is high and no burst runs |
| burst_length[6:0] | in | pulses in a burst, 1 to 127 (64 in use); sampled at start |
| hit | in | the channel's OUT |
| inject | out | to INJECT through a stdcell buffer |
| hit_count[6:0] | out | hits counted in the burst, saturating at 127; valid when busy falls |
| busy | out | high during a burst |

## Operating conditions

| Parameter | Min | Typ | Max | Unit |
|---|---|---|---|---|
| VDD | 1.08 | 1.2 | 1.32 | V |
| Temperature | -20 | 27 | 70 | C |
| Sensor capacitance | | 110 | | fF |
| Sensor leakage | | 1 | | nA |
| Clock of the test mode | | 40 | | MHz |
| VINJ for 20 ke- | | 0.64 | 0.71 | V |

## Characteristics

| Parameter | Condition | tt | ss_cold | ff_hot | Limit | Unit |
|---|---|---|---|---|---|---|
| Jitter | 10 ke-; .noise at the comparison node, held unfired with VTH 1 mV above its trip level and reached from above, over the node's slope at the crossing | 140 | 124 | 133 | 150 | ps rms |
| Jitter from CSAOUT alone | 10 ke- | 52.0 | 49.1 | 55.9 | | ps rms |
| ENC | 110 fF, 1 nA leakage | 127 | 118 | 135 | 200 | e- rms |
| Time walk | 2 to 29 ke- | 3.9 | 4.5 | 3.7 | 20 | ns |
| ToT at 10 ke- | | 285 | 388 | 227 | | ns |
| ToT deviation from a line | 2 to 20 ke-, % of range | 2.65 | 2.04 | 3.09 | 5 | % |
| CSA gain | 2 ke- hit, peak | 25.4 | 23.6 | 27.5 | | mV/ke- |
| CSA rise | 10 to 90 %, 10 ke- | 2.75 | 2.98 | 2.66 | | ns |
| CSA phase margin | 110 fF sensor, discriminator load | 66.3 | 65.6 | 67.4 | 55 | deg |
| CSA loop crossover | | 86.2 | 80.7 | 89.0 | | MHz |
| Delay, CSAOUT at VTH to DISC | 10 ke- | 4.78 | 5.83 | 4.26 | | ns |
| ToA of a 1.5 ke- hit | threshold at 1 ke-, after CSAOUT crosses VTH | 10.0 | 12.3 | 9.0 | | ns |
| VTH above the trip level | threshold at 1 ke- | 18.3 | 17.0 | 19.7 | | mV |
| Threshold dispersion before trim | 30 mismatch samples | 280 | 294 | 260 | | e- rms |
| Threshold dispersion after trim | 30 mismatch samples | 12.0 | 13.8 | 16.2 | 50 | e- rms |
| Trim LSB | | 46.5 | 36.8 | 59.2 | | e- |
| Hysteresis | VTH ramped up from the fired state, CSAOUT at rest | 10.5 | 9.1 | 11.9 | | mV |
| Hysteresis spread | 30 mismatch samples | 0.69 | 0.75 | 0.66 | | mV rms |
| Release level above the baseline | threshold at 1 ke- | 7.9 | 7.9 | 7.8 | | mV |
| Supply coupling | 20 mV VDD step at idle with 1 ns edges, through 1 Ohm and 1 nF, as charge | 4.8 | 4.6 | 4.5 | | e-/mV |
| Idle power | no hit | 40.0 | | | 48 | uW |

A 1.5 ke- hit fires once and a 0.5 ke- hit never fires at every corner with the threshold trimmed
to 1 ke-, and every hit from 1.5 to 20 ke- gives exactly one OUT pulse. In each of 30 mismatch
samples at each corner the fired comparator lets go at least 0.2 ke- above the baseline. With the
CSA's noise in the transient, no hit gave a second OUT edge: three 10 ke- hits and two trains of
twelve 2 ke- hits at each corner in the retrigger bench, and eight trains (96 hits of 2 ke-) at
each corner and at ff, 1.08 V, 70 C and ff, 1.32 V, -20 C in `make release-noise`
(`doc/release_noise.md`). The bias starts after supply ramps of 1 us and 100 us at every corner.

## Typical curves

![ToT against charge](curve_tot.png)

![ToA against charge](curve_toa.png)

Both curves come from the tot bench at each corner (`make curves`, which runs `signoff sim
signoff/channel.toml tot` at tt, ss_cold and ff_hot) on the extracted discriminator and trim DAC,
with the threshold at 1 ke-.
ToA is taken from the start of the sensor's current pulse to the rising edge of OUT. The ToT rises
by 20 ns per ke- at tt (29 ns at ss_cold, 15 ns at ff_hot) because the Krummenacher tail follows
the bias current, so a tester calibrates ToT per corner, or per chip with the injection.

## Setting the threshold

The threshold of a pixel is the 50 % point of its S-curve, the charge that fires in half of the
hits. VTH sets it for every pixel, and the trim code moves each pixel's own trip level by one LSB a
code. The comparator needs some overdrive to fire within the CSA's short peak, so VTH for a 1 ke-
threshold lies well below 1 ke- times the peak gain above the trip level: 18.3 mV above it at tt
(17.0 mV at ss_cold, 19.7 mV at ff_hot), against 25.4 mV per ke-.

Every bench sets the threshold as follows, and a tester can do the same with the injection:

1. Find the trip level of VTH with the CSA at its baseline, with VTH ramped down at 10 mV/us until
   DISC leaves its upper rail. The trim code of each pixel is chosen here, as the code whose trip
   level lies closest to the baseline.
2. Measure the CSA's gain from the peak of a 2 ke- hit.
3. Bisect VTH between 0.5 ke- and 1.5 ke- times that gain above the trip level, each trial being a
   1.0 ke- hit from rest, until the hit sits at the edge of firing (ten trials end within 0.1 mV).

The trip level moves with supply and temperature (0.401 V at tt, 0.429 V at ss_cold and 0.381 V at
ff_hot), so VTH and the trim codes are set at the supply and temperature of operation and set
again after either changes. The 31 codes each side cover about 1.4 ke- at tt, against an untrimmed
spread of 280 e- rms. Near full scale the input pair leaves its linear range, so code +31 moves
the threshold further than 31 LSB.

In the test mode the tester sets VINJ between bursts (the injection plate idles on VSS, so a step
of VINJ injects nothing), fires a burst of 64 and reads hit_count. Stepping VINJ gives the S-curve,
whose 50 % point is the threshold and whose width is the ENC.

## Test mode

A burst fires burst_length pulses on inject, each 32 clocks high and 32 low (1.6 us at 40 MHz). The
rising edge of inject gives hole-like charge, which the discriminator ignores, and the falling edge
at clock 32 injects. A hit near threshold can be shorter than a clock, so its rising edge sets a
capture flop, which a two-flop synchronizer brings into the clock domain. The flop is cleared during
the high half and released two clocks before the injecting edge, and the synchronized flag is
counted once, at clock 62.

```
clk      _|~|_|~|_ ... _|~|_|~|_|~|_ ... _|~|_|~|_|~|_
phase      0   1        30  31  32        61  62  63
inject   __/~~~~~~ ... ~~~~~~~~~\_______ ... __________   (falls at clock 32: charge injected)
capture  cleared ......|released ..... set by the hit's rising edge
count                                          ^ clock 62
```

On the extracted discriminator and trim DAC, with the logic in ngspice through d_cosim, a burst of
4 injected 10 ke- pulses with VINJ stepped 25 ns before the burst is counted as 4 at every corner,
and OUT rises 5.55, 6.80 and 4.92 ns after the injecting edge at tt, ss_cold and ff_hot, with the
threshold at 1 ke-. The logic
bench in Icarus runs test_mode with the channel model (RTL and model): hits 0.1 ns and 24 ns after
the injecting edge, a 5 ns hit, a hit in the high half (not counted), bursts of 1, 4, 64 and 127,
saturation, test_en low, start during a burst and a reset in the middle of a burst give no failure,
and no output is unknown after reset. Through the PDK's stock OpenROAD flow at its slow and fast
library corners with a 5 % derate, test_mode routes with no violation, and its worst slack is
0.296 ns at the slow corner and 0.124 ns at the fast one (both hold; setup has 18.7 and 19.5 ns).

## Model

`model/channel_model.sv` is a real-number model of the channel. A hit of Q electrons steps the CSA
output up by G x Q with the CSA's rise, and the Krummenacher pair takes it back down at

    dv/dt = -(IK / 2Cf) [tanh(x0 + (v - VBL) / a) - tanh(x0)],   x0 = atanh(Ileak / IK),

where a is the knee of the Krummenacher pair and the pair's tail follows v with a lag. The
discriminator fires when v passes the threshold and releases one hysteresis lower, each after a
delay that shrinks with the overdrive, and each hit adds one Gaussian noise sample of ENC x G from a
fixed seed. The model bench takes every parameter from block simulations at the corner. IK starts
from the bias branch that sets the Krummenacher tail and is scaled (by 0.95 to 0.99) so that the
model's equation follows the tails of a 5 ke- and a 20 ke- hit. The bench then compares the model's
ToT at 10 ke- with a channel transient.

| Parameter | tt | ss_cold | ff_hot | Unit |
|---|---|---|---|---|
| Gain G, 10 ke- step | 21.9 | 20.3 | 23.7 | mV/ke- |
| Cf, from the incremental gain | 7.41 | 8.04 | 6.82 | fF |
| IK, scaled to the tails | 17.4 | 12.0 | 22.9 | nA |
| Knee a | 67.5 | 55.3 | 79.4 | mV |
| Lag of the pair's tail | 8.99 | 11.0 | 7.58 | ns |
| ENC, in the model's electrons | 146 | 136 | 154 | e- |
| ToT at 10 ke-, transistors | 285 | 388 | 227 | ns |
| ToT at 10 ke-, model | 278 | 390 | 221 | ns |
| Disagreement (limit 5 %) | 2.25 | 0.43 | 2.89 | % |

The model uses one gain, the secant gain of a 10 ke- hit, and fires only when v stays above the
threshold for the whole delay of its overdrive, so its threshold for a small injected pulse (about
1.1 ke- at tt) lies above the transistors'. Its S-curve width agrees with ENC within the bench's
tolerance (133 e- read from the logic bench's bursts of 64, against 146 e- in the model, tolerance
20 e-), but its 50 % point is no prediction of the transistors' threshold.

## Layout

The discriminator (30.9 x 21.8 um, 673 um2) and the trim DAC (30.3 x 13.8 um, 420 um2) are drawn
by `layout/draw_core.py` from the PDK's PCells. The input pair is a common-centroid ABBA array with
dummies at both ends, and the OTA's mirror devices stand side by side on a shared VDD strip, each
under its own cascode. The DAC's units, diodes and dummies share one array of 2u/2u fingers in four
rows, with the 16-unit bit on the outer pair of every row and the other bits mirrored through the
centre, and the switches under the array. Substrate ties sit along the array's left end and
under the switches, so that no part of N+ active in either block lies more than 20 um from a tie
(15.7 um at most in the trim DAC and 8.6 um in the discriminator, `make ties` on the drawn layout
of commit 6821b05). Both pass DRC and match their schematics in LVS.

![Discriminator](layout_discriminator.png)

![Trim DAC](layout_trim_dac.png)

## Limitations

- Several current sources and cascodes of the discriminator keep less than 50 mV above their
  saturation voltage (-37 mV at ss_cold and 27 mV at ff_hot at the worst device, 71 mV at tt).
- The delay from CSAOUT crossing VTH to DISC is 4.8 ns at tt at 10 ke- (3 ns in the plan's budget).
- Jitter misses the 80 ps stretch figure, and at tt it keeps 10 ps of margin to its 150 ps limit.
- The noisy release was counted on eight trains of twelve 2 ke- hits at each condition named
  above, outside CI; CI runs two trains at each corner.
- At the crossings of supply, temperature and passives (`doc/crossings.md`, `make crossings` on
  commit 1576621, extracted) the discriminator keeps down to -42 mV of headroom (ss, 1.08 V,
  -20 C); every other row of the crossings holds.
- The discriminator (673 um2) and the trim DAC (420 um2) exceed the 400 um2 that a 55 um pixel
  leaves each of them, and the CSA's gate filters add about 724 um2 of MIM.
