# abbacap datasheet

abbacap is a hard macro on IHP SG13G2 at 1.2 V that reads a differential
capacitive MEMS accelerometer. A reset charge amplifier turns the charge of one
0.9 V excitation step into a differential voltage, a bootstrapped switch samples
it onto a binary capacitor DAC, and an instantaneous floating-point SAR converts
it. The SAR takes the sign first, then picks Vref, Vref/2 or Vref/4 with up to two
comparisons, and resolves a 7-bit mantissa against that reference. Inputs near
zero therefore get 10-bit steps and large inputs coarser ones. One conversion
takes 16 clocks, so at 4 MHz the macro delivers 250 kS/s.

You choose one of two ranges for every conversion. The fine range uses 3.6 pF of
feedback for a full scale of ±1 pF per side, and the coarse range adds 10.8 pF
for ±4 pF. Both map full scale to ±0.5 V differential at the charge amplifier.

## Ports

| Pin | Direction | Level | Function |
|---|---|---|---|
| VDD, VSS | supply | 1.08 to 1.32 V | single supply |
| CLK | in | 4 MHz | conversion clock |
| RST_N | in | logic | asynchronous reset, after which conversions run freely with EN high, or the macro sleeps with EN low |
| EN | in | logic | 1 converts, 0 finishes the conversion in progress and sleeps |
| RANGE | in | logic | 0 fine (3.6 pF), 1 coarse (14.4 pF), taken at the start of a conversion |
| CODE[10:0] | out | logic | {range, sign, exponent[1:0], mantissa[6:0]} of the last conversion |
| VALID | out | logic | high for one clock once per conversion, when CODE is updated |
| PM | analog in | about VCM | proof mass, charge amplifier input |
| EXT, EXB | analog out | EXL or EXH | stator drives of the sensor |
| EXH, EXL | reference in | 1.05 V, 0.15 V | excitation levels, 0.9 V apart |
| REFP, REFN | reference in | 0.92 V, 0.32 V | Vref = 0.6 V, centred on VCM = 0.62 V |
| IBIAS | in | 10 µA into the pin | bias current, none taken while asleep |

The sensor's two stators connect to EXT and EXB and its proof mass to PM. The
macro contains a dummy sensor of two 10 pF capacitors on the other amplifier
input, so the sensor must have about 10 pF per side at rest.

## Conversion and timing

| Clocks | Phase | Action |
|---|---|---|
| 0 to 1 | reset | The feedback capacitors are shorted and the amplifier stores its offset. The stators return to rest (EXT at EXL, EXB at EXH). |
| 2 to 3 | excite | Reset opens on the rising edge of clock 2, and the stators step on its falling edge, EXT up and EXB down by 0.9 V. The output settles for 375 ns. |
| 4 to 5 | sample | The sampling switches track the amplifier outputs and open at the rising edge of clock 6. |
| 6 | sign | The comparator fires on the falling edge, and the logic takes the result on the next rising edge. |
| 7 to 8 | exponent | Up to two comparisons choose Vref (exponent 2), Vref/2 (1) or Vref/4 (0). Clock 8 is idle when exponent 2 is chosen. |
| 9 to 15 | mantissa | Seven comparisons resolve the mantissa against the chosen reference, MSB first. |

RANGE is taken at the rising edge that starts a conversion. CODE and VALID update
at the rising edge that starts the next conversion, and VALID stays high for that
one clock. The first word after RST_N is released appears 16 clocks after the
first rising edge of CLK. Drop the first word after RST_N is released. After a
power-up it is sampled while the bias and the common-mode feedback still settle,
and it can then miss the transfer-error limit. CODE[10] holds the range that
the reported conversion used, so a word always decodes with the right gain,
even when RANGE changed just before.

## Reading a word

| Bits | Field | Meaning |
|---|---|---|
| CODE[10] | range | 0 fine, 1 coarse |
| CODE[9] | sign | 1 for a negative input |
| CODE[8:7] | exponent | reference of the mantissa: 2 for Vref, 1 for Vref/2, 0 for Vref/4 |
| CODE[6:0] | mantissa | 7-bit magnitude against that reference |

The word decodes to volts as (-1)^sign x (mantissa + 1/2) x Vref_e / 128, with
Vref_2 = 0.6 V, Vref_1 = 0.3 V and Vref_0 = 0.15 V. The capacitance change per
side is volts x Cf / 1.8 V, with Cf = 3.6 pF (fine) or 14.4 pF (coarse), before
the trim. The SAR never produces exponent 3, or exponent 1 or 2 with a mantissa
below 32, and the decoder rejects such words as garbled.

| Exponent | Input span, fine | Step, fine | Input span, coarse | Step, coarse |
|---|---|---|---|---|
| 0 | 0 to 0.3 pF | 2.34 fF | 0 to 1.2 pF | 9.38 fF |
| 1 | 0.3 to 0.6 pF | 4.69 fF | 1.2 to 2.4 pF | 18.8 fF |
| 2 | 0.6 to 1.2 pF | 9.38 fF | 2.4 to 4.8 pF | 37.5 fF |

The spans are the decoder's nominal ones. The DAC's top-plate parasitic scales
its reach by about 0.95, and the trim takes that up along with the gain of the
charge amplifier.

## Decoding and trimming with the abbacap package

The decoder and the trim are a Python package in this repository. You install it
with its command `abbacap` from a clone:

    pip install .

`abbacap decode` prints the fields, the volts, the capacitance and the step of
each word. Words may be decimal, 0x or 0b, and with no words (or `-`) the command
reads them from standard input.

    $ abbacap decode 0x15f 0x22a 0x561 0x1a3
      word  range sign exp mant      volts        pF  step fF
    0x15f   fine    0   2   95   0.447656   0.89531    9.375
    0x22a   fine    1   0   42  -0.049805  -0.09961    2.344
    0x561 coarse    0   2   97   0.457031   3.65625   37.500
     0x1a3 garbled: word 0x1a3 has exponent 3

The command exits with status 1 when a word is garbled.

Each range gets a gain and offset trim from two trim points in its finest
segment, ±0.2 pF (fine) or ±0.8 pF (coarse). The transfer-error figures in
Results use a trim taken at the same corner as the sweep. At each point you
convert four times with the input offset by -3/8, -1/8, +1/8 and +3/8 of the
finest step (0.88 and 0.29 fF on the fine range), because a single word would
carry half a step of its own quantisation into every trimmed point. `abbacap
fit` takes the eight words and prints the trim. The words below are the fine
trim conversions of a sweep at tt.

    $ abbacap fit --range fine --words-at-minus 0x255 0x255 0x254 0x254 \
          --words-at-plus 0x054 0x054 0x055 0x055
    trim fine: gain 0.996094, offset +0.000 fF (fitted at ±0.2 pF)
    apply it with: abbacap trim --range fine --gain 0.996094 --offset-ff 0.000 WORD...

`abbacap trim` applies a stored trim to words, or fits one from trim words given
in the same command. Put the words to trim before the options or after `--`.

    $ abbacap trim --range fine --gain 0.996094 --offset-ff 0.0 0x15f 0x22a
    trim fine: gain 0.996094, offset +0.000 fF (given)
      word  decoded pF  trimmed pF  step fF
    0x15f     0.89531     0.89882    9.412
    0x22a    -0.09961    -0.10000    2.353

A word of the other range is rejected and the command exits with status 1. In
Python the same steps are `abbacap.decode(word)`, `abbacap.fit_trim(range_bit,
minus_words, plus_words)` and `Trim.apply_word(word)`.

## Sleep and wake

EN lets you trade output rate for power. While EN is high the macro converts
freely as described above. When EN falls, the macro finishes the conversion in
progress, delivers its word with VALID and goes to sleep on the edge that
delivers it, and CODE keeps that word. Asleep, every static current is off. Every
bias line is tied off, so the IBIAS pin takes no current whatever you drive into
it, the reference ladder is open and the charge amplifier is held in reset with
the stators at rest.

When EN rises, the macro wakes its bias, waits a few clocks for it to settle and
runs one warm-up conversion without VALID, because some nodes float while asleep
and must be set again. The next conversion gives the first word. If EN has
fallen by then, the macro goes back to sleep on the edge that delivers that
word, so an EN pulse of at least two clocks gives exactly one word. EN passes
two flops inside the macro. The timing below is counted in clocks from the
first rising edge of CLK that sees EN high, which is where EN is taken, and PD
is the internal power-down line.

You must follow these rules:

- Hold EN at least two clocks at each level.
- Run CLK and IBIAS before EN rises.
- Keep CLK running for two clocks after the last VALID, so that VALID falls.
- Drop the first word after RST_N is released.

RST_N sets the sleep state from EN. A reset with EN low leaves the macro asleep
without a clock, and a reset with EN high starts conversions at once.

Each word after a wake costs the wake energy E_wake, and between words the
macro draws its sleep power P_sleep, so at an output rate f it draws
P(f) = E_wake x f + P_sleep. Where that reaches the free-running power at
250 kS/s, it costs less to keep EN high and use the words you need.

<!-- sleep: begin -->
Written by doc/datasheet.py from the wake bench and the rows sleep_power and power, all at tt of signoff run signoff/abbacap.toml, made by .ci/run on a clean clone of commit 8124ad2 on 2026-12-24 (35.4 minutes and 185.2 CPU-minutes for the whole CI on 8 cores; SIGNOFF PASS on all four configurations).

| Event | Clocks |
|---|---|
| PD falls | 2 |
| First VALID | 38 |
| PD rises after the edge that delivers the last word | 0 (by 0.36 ns) |

![Power against output rate](power_rate.png)

| Output rate | Power (µW) |
|---|---|
| 10 Hz | 0.158 |
| 100 Hz | 0.768 |
| 1 kHz | 6.86 |
| 10 kHz | 67.8 |
| 116 kHz to 250 kHz, free running | 785 |

One word after a wake costs 6.77 nJ, and the macro draws 0.0907 µW asleep at tt. Above 116 kHz it costs less to keep EN high and take the words you need from the free-running stream.

The worst-case sleep power is 1.46 µW at ff, 85 C, 1.32 V, from signoff sim benches/crossings.toml sleep --corner fast_hot_high (every block schematic), a run outside CI.
<!-- sleep: end -->

A word taken at a low rate is one sample of the sensor. The macro does not
band-limit its input ahead of the sampling instant, so the sensor's signal and
noise above half the output rate fold into every word. If you need a band-limited reading
at a low rate, take words at a higher rate and average them in the host, at a
cost of E_wake a word.

## Results

The table is written by `doc/datasheet.py` from the spec/values.csv of a whole
sign-off run, at the four corners that the specification names: tt (typical,
1.2 V, 27 C), slow_hot (ss, 1.08 V, 85 C), slow_cold (ss, 1.08 V, -40 C) and
fast_cold (ff, 1.32 V, -40 C), with the resistor and capacitor corners that
go with them (wcs at the slow corners, bcs at fast_cold). The Source column says
which netlist produced each figure. "Extracted core" means that the charge
amplifier's drawn assembly ca_core (ota_fc and ca_network with the tracks
between them) and the SAR core's four drawn cells (cdac, boot_switch,
comparator and ref_ladder) are simulated from their extracted layouts, and
bias, exc_driver and the kit's buffers from their schematics. The loop-gain
probes of the stability bench open the loop between the OTA and its network,
so they join the extractions of ota_fc and ca_network without those tracks. Every limit of the
specification has a row here, met or not, and a figure in bold misses its limit.
The stretch row is printed and gates nothing.

<!-- results table: begin -->
Written by doc/datasheet.py from `signoff run signoff/abbacap.toml, made by .ci/run on a clean clone of commit 8124ad2 on 2026-12-24 (35.4 minutes and 185.2 CPU-minutes for the whole CI on 8 cores; SIGNOFF PASS on all four configurations)`. A figure in bold misses its limit.

| Row | tt | slow_hot | slow_cold | fast_cold | Limit | Source |
|---|---|---|---|---|---|---|
| Fine sweep converts: invalid, sign or order errors, typical | 0 |  |  |  | at most 0 points | extracted core |
| Fine sweep converts: invalid, sign or order errors, every corner | 0 | 0 | 0 | 0 | at most 0 points | extracted core |
| Fine-range transfer error after trim | 0.433 | 0.46 | 0.656 | 0.318 | at most 1 steps | extracted core |
| Coarse-range transfer error after trim | 0.488 | 0.523 | 0.441 | 0.535 | at most 1 steps | extracted core |
| Fine-range input noise, rms | 0.392 | 0.439 |  |  | at most 0.5 fF | extracted core |
| Fine-range input noise, rms (stretch) | 0.392 | 0.439 |  |  | at most 0.3 fF | extracted core |
| Fine-range offset before trim, 3 sigma | -16.4 / 12.7 (3sigma of 30 samples) |  |  |  | -40 to 40 fF | extracted core |
| Charge-amplifier phase margin, reset | 74.3 | 76.5 | 87.1 | 75.7 | at least 55 deg | extracted core |
| Charge-amplifier phase margin, fine range | 92.7 | 94.7 | 100 | 91.4 | at least 55 deg | extracted core |
| Charge-amplifier phase margin, coarse range | 90.1 | 91.3 | 90.8 | 89.3 | at least 55 deg | extracted core |
| Common-mode feedback loop phase margin | 95.1 | 95.4 | 83.1 | 94.6 | at least 45 deg | extracted core |
| Settling error 250 ns after a full-scale step, fine | 0.0067 | 0.0948 | 0.0807 | 0.00978 | at most 0.5 mV | extracted core |
| Settling error 250 ns after a full-scale step, coarse | 0.00527 | 0.0449 | 0.0219 | 0.0194 | at most 0.5 mV | extracted core |
| Output common-mode error at the second conversion after power-up | 3.6 | 4.59 | 4.96 | 3.74 | at most 10 mV | extracted core |
| Power at 250 kS/s, supply and reference pins | 0.785 |  |  |  | at most 0.8 mW | extracted core |
| Model against transistors at the fine sweep points | 0 | 1 | 1 | 0 | at most 1 steps | model against transistors, extracted core |
| Self-checking bench of the conversion control | 0 |  |  |  | at most 0 checks | RTL and model in Icarus |
| Outputs unknown after reset in Icarus | 0 |  |  |  | at most 0 outputs | RTL and model in Icarus |
| Routed control logic, detailed-route violations | 0 |  |  |  | at most 0 violations | routed control logic |
| Setup slack at slow and fast corners, 5% derate | 24.4 |  |  |  | at least 0 ns | routed control logic |
| Hold slack at slow and fast corners, 5% derate | 0.124 |  |  |  | at least 0 ns | routed control logic |
| Model settling time constant fitted to the fine-range step, sampling DAC as load | 21.1 | 28.5 | 28.7 | 14.8 | at most 29 ns | extracted core |
| Power of every pin asleep, the larger of IBIAS off and 10 uA into IBIAS | 0.0907 | 0.174 | 0.00399 | 0.0436 | at most 2 uW | extracted core |
| Word after a wake against the free-running word of the same point, in steps of its segment | 0 | 0 | 0 | 0 | at most 1 steps | extracted core |
| Power at one word a millisecond, wake energy times 1 kHz plus sleep power | 6.86 |  |  |  | at most 10 uW | extracted core |
<!-- results table: end -->

The noise row is an estimate from .noise plus kT/C, because ngspice has no
periodic noise analysis. Rows that show "not run" have no bench in the run yet.
The project's own rows on the drawn cells alone (`signoff/ca_core.toml` and
`signoff/sar_core.toml`) and on start-up and the fine transfer at the crossings of the supply and temperature
ranges (`signoff/crossings.toml`) are judged in separate runs, listed in the
README.

## Open items

Every entry of `signoff/pending` is listed below with its reason. A row of the
table that misses its limit or has not run stands here, with its figure at the
worst corner of the run.

<!-- open items: begin -->
| Item | Best figure | Reason |
|---|---|---|
| conversion_cpu_time | | a fine conversion takes 21.2 s of CPU alone at tt with the charge amplifier and the SAR core extracted and merged, against the plan's 8 s (13.9 s alone in an earlier session with the SAR core schematic); in a side-by-side run of three sweeps it took 23.06 s against 21.15 s for the SAR core schematic, after KLU and the dropped dummy units won back 4.7 of the 6.6 s that extraction added; seventeen recorded attempts in the design notes, Simulation time and Merged extracted netlists, the last three showing that only reltol 1e-2 reaches 8 s and it moves the fine sweep by 0.63 step; in the CI of 7da8cfe the sweeps took 29.4 to 32.2 s a conversion, but a side-by-side fine sweep at tt gave 40.95 s with ca_core extracted whole against 40.74 s with the two leaves joined by the schematic, so the machine, not the core's wiring, made the difference, and in the CI of 8124ad2 the sweeps took 19.0 to 20.5 s (design notes, Wiring of the charge amplifier core) |
| ci_time | | the whole CI of e9f5e44 took 43.3 minutes and 216.5 CPU-minutes on 8 cores against the plan's 30 minutes and about 200 CPU-minutes, on a machine whose fine conversion with the SAR core schematic took 21.15 s against 14.8 s in the CI of 04486e5; KLU and the dropped dummy units won back 4.7 of the 6.6 s a conversion that extraction added, and grounding the small coupling capacitors did not help (design notes, Layout of the SAR core); the CI of 7da8cfe failed on the model bench after 42.2 minutes and 229.6 CPU-minutes, with its specification rows at 1643 s against 1296 s, and the CI of f11f897 after 62.0 minutes and 231.2 CPU-minutes, 30 of them a model bench whose noise run found no operating point at fast_cold; the CI of 8124ad2 passed in 35.4 minutes and 185.2 CPU-minutes, still over the 30 minutes |
| noise_fine_stretch | | 0.392 fF at tt and 0.439 fF at slow_hot on the extracted core in the CI of 8124ad2, against the stretch 0.3 fF; a stretch row gates nothing, and the plan puts the power that idling the OTA within a conversion frees into it (ota_idle) |
| bias | | not drawn: simulated from analog/bias.spice in every run; the plan draws it with the whole macro, the step after the SAR core |
| exc_driver | | not drawn: simulated from analog/exc_driver.spice in every run; the plan draws it with the whole macro |
| abbacap_top_cell | | not started: no top cell places ca_core, the SAR core, bias, exc_driver and the routed control's GDS with the macro's pins |
| abbacap_lef | | not started: the LEF abstract needs the top cell |
| abbacap_lvs | | not started: LVS of the whole macro needs the top cell |
| abbacap_extracted_sweeps | | not started: the sweeps run the extracted ca_core and SAR core beside bias and exc_driver from their schematics and the control in Icarus, not an extraction of the whole macro |
| ota_idle | | not started: the OTA draws its current through the whole conversion; idling it within a conversion is the plan's last step |
<!-- open items: end -->

## Curves

The curves below are drawn from the same run's data, except where a caption
names another run.

<!-- curves: begin -->
**Transfer error after trim.** Written by doc/datasheet.py from the words of sweep_fine and sweep_coarse at tt, slow_hot, slow_cold, fast_cold in signoff run signoff/abbacap.toml, made by .ci/run on a clean clone of commit 8124ad2 on 2026-12-24 (35.4 minutes and 185.2 CPU-minutes for the whole CI on 8 cores; SIGNOFF PASS on all four configurations), decoded and trimmed with the abbacap package (extracted core (boot_switch, ca_core, ca_network, cdac, comparator, ota_fc, ref_ladder), other blocks schematic). The red lines mark the limit. It shows the judged points of the sweeps only (fine 0, ±0.1, ±0.25, ±0.5, ±0.9 pF; coarse 0, ±0.4, ±1, ±2, ±3.6 pF), which sit at 42.67, 106.67, 106.67, 96.00 nominal steps of their own segments, so each samples one place within a step.

![Transfer error after trim](transfer_error.png)

**Settling after a full-scale step.** Written by doc/datasheet.py from settle at tt in signoff run signoff/abbacap.toml, made by .ci/run on a clean clone of commit 8124ad2 on 2026-12-24 (35.4 minutes and 185.2 CPU-minutes for the whole CI on 8 cores; SIGNOFF PASS on all four configurations) (extracted core (boot_switch, ca_core, ca_network, cdac, comparator, ota_fc, ref_ladder), other blocks schematic). Error 250 ns after the edge: 0.0067 mV fine, 0.00527 mV coarse. The red line marks the limit.

![Settling after a full-scale step](settling.png)

**Loop gain of the charge amplifier.** Written by doc/datasheet.py from stability at tt in signoff run signoff/abbacap.toml, made by .ci/run on a clean clone of commit 8124ad2 on 2026-12-24 (35.4 minutes and 185.2 CPU-minutes for the whole CI on 8 cores; SIGNOFF PASS on all four configurations) (extracted core (boot_switch, ca_core, ca_network, cdac, comparator, ota_fc, ref_ladder), other blocks schematic). The red line marks the phase at the limit of the margin.

![Loop gain of the charge amplifier](loop_gain.png)

**Noise floor against amplitude.** Written by model/records.py from the model bench at tt of signoff run signoff/abbacap.toml, made by .ci/run on a clean clone of commit 8124ad2 on 2026-12-24 (35.4 minutes and 185.2 CPU-minutes for the whole CI on 8 cores; SIGNOFF PASS on all four configurations): the model, fine range, 100000 conversions a point of a sine at 0.618034 cycles a conversion, noise 0.381 fF rms.

![Noise floor against amplitude](noise_floor.png)
<!-- curves: end -->

## Drawn core

The charge amplifier and the SAR core are drawn with the kit's PCells. The
charge amplifier's script, layout/ca_core.py, draws ota_fc and ca_network and
wires them together in the top cell ca_core, which carries the core's ports;
the SAR core has one script a cell in layout/. Every row of the table above
simulates them from their extracted layouts, the charge amplifier as the one
extracted ca_core. The table and pictures below are written by
doc/datasheet.py from the sign-off runs of `signoff/ca_core.toml` and
`signoff/sar_core.toml`.

<!-- drawn core: begin -->
Written by doc/datasheet.py from the cell areas that LVS reports in `signoff run signoff/ca_core.toml` (PASS) and `signoff run signoff/sar_core.toml` (PASS), beside signoff run signoff/abbacap.toml, made by .ci/run on a clean clone of commit 8124ad2 on 2026-12-24 (35.4 minutes and 185.2 CPU-minutes for the whole CI on 8 cores; SIGNOFF PASS on all four configurations).

| Core | Cell | Contents | Area (µm²) |
|---|---|---|---|
| Charge amplifier | ota_fc | folded-cascode OTA with its NMOS input pair | 36,476 |
| Charge amplifier | ca_network | feedback and range capacitors, reset and range switches, CMFB, dummy sensor | 181,480 |
| Charge amplifier | ca_core | both cells, joined by a channel of tracks below them, with the core's ports | 240,788 |
| SAR | cdac | both capacitor arrays, their bottom-plate switches and the reference selectors | 52,750 |
| SAR | boot_switch | bootstrapped sampling switch, placed once a side | 3,392 |
| SAR | comparator | preamplifier with rppd loads, StrongARM latch and output latch | 14,605 |
| SAR | ref_ladder | eight rppd segments, the sleep switches and the VCM capacitor | 10,942 |

**Charge amplifier core.** The OTA (left, mirrored so that its trunks face the network's) and its feedback network with the dummy sensor (right), joined by the tracks below both. Drawn by layout/core_picture.py.

![Charge amplifier core](ca_core_layout.png)

**SAR core.** A quarter turn clockwise, the reference ladder (left), the DAC with its switch banks on the ladder's side, and the comparator between the two boot switches (right). Drawn by layout/core_picture.py.

![SAR core](sar_core_layout.png)
<!-- drawn core: end -->

## Noise floor against amplitude

The real-number model (`model/abbacap_model.sv`, the product's own conversion
control around a model of the front end) converts long records in Icarus at tt,
with its seeded Gaussian noise at the sampling instant. Each point is a sine of
the given amplitude on the fine range, with the golden ratio's fraction of a
cycle from one conversion to the next, so no two conversions of a record meet
the sine at the same phase. Every record's words are decoded with the abbacap
package. The uniform quantisers convert the same sampled voltages, comparator
offset included, over the same full scale as the DAC's reach (±128 steps of
Vref). The noise floor is the rms error of a record at the input, after one
least-squares gain for all records of a quantiser and each record's own mean.
Below about one step the error cannot exceed the signal itself, so the curves
fall there.

<!-- noise floor: begin -->
Written by model/records.py from the model bench at tt of signoff run signoff/abbacap.toml, made by .ci/run on a clean clone of commit 8124ad2 on 2026-12-24 (35.4 minutes and 185.2 CPU-minutes for the whole CI on 8 cores; SIGNOFF PASS on all four configurations): the model, fine range, 100000 conversions a point of a sine at 0.618034 cycles a conversion, noise 0.381 fF rms.

| Amplitude (pF) | Floating point (fF) | Uniform 10 bits (fF) | Uniform 8 bits (fF) | Uniform 8 bits over floating point |
|---|---|---|---|---|
| 0.001 | 0.81 | 0.81 | 1.22 | 1.52 |
| 0.01 | 0.76 | 0.76 | 2.70 | 3.54 |
| 0.1 | 0.76 | 0.76 | 2.67 | 3.49 |
| 0.25 | 0.77 | 0.77 | 2.72 | 3.52 |
| 0.5 | 1.18 | 0.78 | 2.72 | 2.30 |
| 1 | 2.22 | 0.78 | 2.71 | 1.22 |
<!-- noise floor: end -->

The floating-point word matches a uniform 10-bit quantiser of the same full
scale for amplitudes up to a quarter of full scale, where the exponent stays 0
and the step is the same 2.34 fF. Above that its step doubles and doubles again,
and at full scale its floor approaches that of a uniform 8-bit quantiser. A
10-bit floating-point word therefore never reads better than a uniform 10-bit
one. What it saves is the DAC, which needs only the sign and seven bits.

That is the comparison of table 1 in "A New Type Capacitive MEMS Accelerometer
Digital Interface Circuit Design" (Acta Electronica Sinica, 2016), section 5,
which sets the floating-point ADC against a uniform and a non-uniform ADC of the
same number of bits. At 4, 6 and 8 bits the table gives a system noise floor of
125.89, 65.31 and 55.59 ng/√Hz for the uniform ADC, 84.14, 55.58 and 54.33 for
the non-uniform ADC, and 64.57, 54.34 and 53.09 for the floating-point ADC, so
the uniform ADC's floor is 1.95, 1.20 and 1.05 times that of the floating-point
ADC. Those figures are the in-band noise of a closed sigma-delta loop, and the
ones here are the rms errors of single conversions, so only the ordering and the
rough ratio compare. The ordering is the same. From an amplitude of about half a
step upward the floating-point word reads below the uniform 8-bit quantiser,
and the last column gives the ratio. It is largest at small amplitudes and
falls toward full scale, where the signal spends most of its time in the
coarsest segment. The ratio is larger than the paper's 8-bit figure because in
abbacap the 2.34 fF step (0.68 fF rms of quantisation) outweighs the circuit
noise of about 0.44 fF, whereas the paper's 8-bit system is limited by its
sensor and amplifier noise. Its 4-bit case, which is limited by quantisation,
is the closer one.

## Regenerating this datasheet

`make datasheet` rewrites the results table, the open items, the curves and the
noise-floor table from a whole run:

    make datasheet RUN=build/signoff/abbacap RUN_NAME="signoff run signoff/abbacap.toml"

RUN defaults to the last whole run in `build/signoff/abbacap`. Where the run
lacks a curve's data (a run made before the settle and stability benches wrote
their waveforms, for example), the target takes it from an earlier `signoff sim`
of that bench at tt in `build/signoff`, or runs one, and the caption names that
run. The noise floor takes the model's parameters from the run's model bench at
tt. Without one, it runs the model bench at tt, and it fails when there is no
model bench. `PARAMETERS=FILE` gives a parameter file in their place. The
records are kept in `build/model` and rerun only when the parameters change.
`make model` runs them alone, which takes about 15 minutes of CPU for 16 points
of 10^5 conversions, two at a time. The target also redraws the pictures of the
drawn cores from `build/layout`, and the drawn-core section takes each cell's
area from the sign-off runs of `signoff/ca_core.toml` and
`signoff/sar_core.toml` beside the run.

The sleep section takes the wake bench's wake_energy_nj and timing at tt from
the run, or from a `signoff sim` of the wake bench at tt where the run lacks it,
and the rows sleep_power and power at tt from the run's spec/values.csv. The
worst-case sleep power comes from `doc/sleep_leakage.toml` (`--leakage FILE`),
which holds the figure of a run outside CI under four keys: run (the command
that made it), corner, netlist and sleep_power_uw. Without that file the section says that the figure has not been recorded. Every
target installs the Python packages it imports (numpy, matplotlib and pytest)
where they are missing.
