# abbacap

abbacap is a hard macro for a microcontroller's sensor hub on IHP SG13G2 at
1.2 V. It reads a differential capacitive MEMS accelerometer through a reset
charge amplifier and converts the result with an instantaneous floating-point
SAR: a sign, an exponent that picks Vref, Vref/2 or Vref/4, and a 7-bit
mantissa against that reference. A conversion takes 16 clocks of 4 MHz, so the
macro delivers 250 kS/s. Small inputs get 10-bit steps and large inputs coarser
ones. With its EN input low the macro finishes the conversion in progress and
sleeps, and each EN pulse of two clocks or more wakes it for exactly one word,
so a host that reads at a low rate pays for little more than the words it takes.

```
 EXH EXL                  PM  +---------- ca_core ------------+
   |  |   +------------+  |   | 3.6 pF + 10.8 pF (RANGE) Cf   |   boot_switch x2
   +--+---| exc_driver |- EXT/EXB -> sensor -> PM             |
          |            |- DT/DB  -> dummy 2 x 10 pF           |--OUTP/OUTN--> cdac --> comparator
          +------------+          folded-cascode OTA, SC CMFB |                ^           |
 IBIAS -> bias -------------------------------------------->  +                |           |
 REFP REFN -> ref_ladder -> VCM, (REFP,REFN), (T6,T2), (T5,T3) -----------------+           |
                         abbacap_ctrl (SystemVerilog) <-- kit buffer cells <----------------+
```

## Results

The table below is written by `doc/results_table.py` (`make results`) from the
spec/values.csv of one whole `signoff run signoff/abbacap.toml`, the run that
`make test` makes, at the four corners of the specification: tt (typical,
1.2 V, 27 C), slow_hot (ss, 1.08 V, 85 C), slow_cold (ss, 1.08 V, -40 C) and
fast_cold (ff, 1.32 V, -40 C), with the resistor and capacitor corners that
signoff gives them. In that run every drawn cell is simulated from its
extracted layout (Magic, with capacitance), and the blocks not yet drawn from
their schematics, as the table below lists. signoff's netlist column says
"schematic" for every row while any block is still simulated from its
schematic.

| Block | Simulated from |
|---|---|
| ca_core (charge amplifier: ota_fc and ca_network with the tracks between them) | extracted layout, as one cell |
| cdac, boot_switch, comparator, ref_ladder (SAR core) | extracted layout |
| bias, exc_driver | schematic |
| sg13g2_buf_2, sg13g2_inv_2 (the kit's buffers) | the kit's SPICE |

The stability bench opens the loop between the OTA and its network for its
loop-gain probes, so that part of it joins the extractions of ota_fc and
ca_network and leaves out the tracks between them; its common-mode step runs
the whole extracted ca_core. The limits are the specification's. A figure in
bold misses its limit, and its row stands in `signoff/pending` with the reason.

<!-- results table: begin -->
Written by doc/results_table.py from `signoff run signoff/abbacap.toml, made by .ci/run on a clean clone of commit 8124ad2 on 2026-12-24 (35.4 minutes and 185.2 CPU-minutes for the whole CI on 8 cores; SIGNOFF PASS on all four configurations)`. A figure in bold misses its limit.

| Row | tt | slow_hot | slow_cold | fast_cold | Limit | Netlist |
|---|---|---|---|---|---|---|
| Fine sweep converts: invalid, sign or order errors, typical | 0 |  |  |  | at most 0 points | schematic |
| Fine sweep converts: invalid, sign or order errors, every corner | 0 | 0 | 0 | 0 | at most 0 points | schematic |
| Fine-range transfer error after trim | 0.433 | 0.46 | 0.656 | 0.318 | at most 1 steps | schematic |
| Coarse-range transfer error after trim | 0.488 | 0.523 | 0.441 | 0.535 | at most 1 steps | schematic |
| Fine-range input noise, rms | 0.392 | 0.439 |  |  | at most 0.5 fF | schematic |
| Fine-range input noise, rms (stretch) | 0.392 | 0.439 |  |  | at most 0.3 fF | schematic |
| Fine-range offset before trim, 3 sigma | -16.4 / 12.7 (3sigma of 30 samples) |  |  |  | -40 to 40 fF | schematic |
| Charge-amplifier phase margin, reset | 74.3 | 76.5 | 87.1 | 75.7 | at least 55 deg | schematic |
| Charge-amplifier phase margin, fine range | 92.7 | 94.7 | 100 | 91.4 | at least 55 deg | schematic |
| Charge-amplifier phase margin, coarse range | 90.1 | 91.3 | 90.8 | 89.3 | at least 55 deg | schematic |
| Common-mode feedback loop phase margin | 95.1 | 95.4 | 83.1 | 94.6 | at least 45 deg | schematic |
| Settling error 250 ns after a full-scale step, fine | 0.0067 | 0.0948 | 0.0807 | 0.00978 | at most 0.5 mV | schematic |
| Settling error 250 ns after a full-scale step, coarse | 0.00527 | 0.0449 | 0.0219 | 0.0194 | at most 0.5 mV | schematic |
| Output common-mode error at the second conversion after power-up | 3.6 | 4.59 | 4.96 | 3.74 | at most 10 mV | schematic |
| Power at 250 kS/s, supply and reference pins | 0.785 |  |  |  | at most 0.8 mW | schematic |
| Model against transistors at the fine sweep points | 0 | 1 | 1 | 0 | at most 1 steps | schematic |
| Self-checking bench of the conversion control | 0 |  |  |  | at most 0 checks | configured |
| Outputs unknown after reset in Icarus | 0 |  |  |  | at most 0 outputs | configured |
| Routed control logic, detailed-route violations | 0 |  |  |  | at most 0 violations | configured |
| Setup slack at slow and fast corners, 5% derate | 24.4 |  |  |  | at least 0 ns | configured |
| Hold slack at slow and fast corners, 5% derate | 0.124 |  |  |  | at least 0 ns | configured |

CPU seconds of one conversion, from the same run with the sweeps sharing the cores:

| Sweep | tt | slow_hot | slow_cold | fast_cold |
|---|---|---|---|---|
| sweep_fine | 19.7 | 20.0 | 20.5 | 20.0 |
| sweep_coarse | 19.1 | 19.0 | 19.8 | 19.7 |
<!-- results table: end -->

The CPU time is the sweep's ngspice analysis time over its conversions in the
whole run, with eight simulations sharing the cores. The drawn cells are
simulated from their extracted netlists with each set of parallel fingers
merged into one instance and every shorted dummy dropped (design notes,
section "Merged extracted netlists"), and the converter benches solve with KLU,
which won back most of what the SAR core's extraction added (section "Layout of
the SAR core"). The plan's 8 s is not met, and the design notes (section
"Simulation time") give the attempts. The whole CI run of 8124ad2 took 35.4
minutes on 8 cores and 185.2 CPU-minutes (the user and system time of every
process it ran, which .ci/run prints at its end): 18.7 minutes of
specification rows, 9.7 of faults, 5.3 of crossings and about 2 of the
signoff/ca_core.toml and signoff/sar_core.toml runs. That misses the plan's 30 minutes and meets
its 200 CPU-minutes. The item stands in `signoff/pending`.

The model bench prints, beside the count of codes that the row judges, the
largest difference of the sampled voltage, model against the transistors' top
plates, in steps of each point's segment (same run):

| Figure | tt | slow_hot | slow_cold | fast_cold |
|---|---|---|---|---|
| disagreement_steps (row model_agreement) | 0 | 1 | 1 | 0 |
| sampled_difference_steps | 0.217 | 0.229 | 0.260 | 0.384 |

The project's own rows for sleep, from the same run at tt (all four corners in
the design notes, section "Sleep circuits"):

| Row | tt | Limit |
|---|---|---|
| sleep_power, every pin asleep, larger of IBIAS off and 10 µA | 0.091 µW | at most 2 µW at every corner |
| wake_error, word after a wake against the free-running word | 0 steps | at most 1 step at every corner and at fast_hot_low |
| power_1ks, one word a millisecond | 6.84 µW | at most 10 µW at tt |

`signoff run signoff/ca_core.toml` judges the charge amplifier's two drawn
cells and the assembly ca_core that joins them: DRC and LVS of all three, the
OTA's DC gain and the ratio of the two sides' feedback capacitance, at the
same four corners. `signoff run
signoff/sar_core.toml` judges the SAR core's four cells alone in the same way:
DRC, LVS, the DAC's bit-weight nonlinearity and the sampling switch's held
linearity at the four corners, and the comparator's offset and the ladder's
pair ratios over 30 mismatch samples at tt.

| Row of `signoff/sar_core.toml` (same CI run, extracted cells) | Worst | Where | Limit |
|---|---|---|---|
| dac_dnl, bit weight against the lower bits and the terminating unit | 0.0904 LSB | slow_cold | 0.25 LSB |
| comparator_offset, sigma of 30 samples | 1.624 mV | tt | 2 mV |
| sampling_linearity, held voltage against its straight line | 0.265 mV | fast_cold | 0.29 mV |
| ladder_ratio, 3 sigma of 30 samples | -0.134% | tt | ±0.2% |
`signoff run signoff/crossings.toml` holds the start-up error within 10 mV at
the three crossings of the specification's ranges that the locked corners
leave out (ff at 1.08 V and 85 C, and each process with the opposite
passives), and the fine sweep's transfer error within 1 step at ff, 1.08 V and
85 C, where it once missed, on the extracted core.

## Use

You run both sweeps at typical, with every point's word, decoded value and
error, with

    make typical

and the whole check (build the control logic for d_cosim, run the unit tests,
then `signoff run` on every configuration in `signoff/`) with

    make test

`make corners RANGE=fine` (or `RANGE=coarse`) runs one sweep at every corner,
and `make crossings` runs each block's shortest bench once at the crossings of
the specification's ranges, from the schematic, outside CI.
`make layout` draws the six leaf cells (ota_fc and ca_network of the charge
amplifier, cdac, boot_switch, comparator and ref_ladder of the SAR core) and
the charge amplifier's assembly ca_core, which wires ota_fc to ca_network, into
`build/layout/`, and `make extract` matches them against their schematics, writes Magic's netlists to `build/extracted/` and merges each set of
parallel fingers into one instance in `build/merged/` (layout/merge_fingers.py).
The benches simulate the merged netlists in place of the schematics, so run
`make extract` before `signoff sim` after every change to the layout. `make model` runs
the real-number model's long records at tt and plots their noise floor, and
`make datasheet` rewrites the [datasheet](doc/datasheet.md) from a whole run
(`RUN=folder`, by default `build/signoff/abbacap`). `make logic` runs the
self-checking logic bench and the reset test of the conversion control in Icarus,
and `make flow` places and routes the conversion control with the kit's stock
OpenROAD flow and prints its route violations and its worst setup and hold slack
over the slow and fast corners.

The datasheet is the user guide. It gives the ports and timing, sleep and wake
with the power against output rate, how to decode a word and trim a range with
the `abbacap` command (`pip install .`), the results and the main curves.

## Tools

The project needs ngspice 45 with its d_cosim bridge to Icarus Verilog
(`ivlng.so`, `ivlng.vpi`), Icarus Verilog 13, Python 3.11 with numpy,
matplotlib and pytest (each make target installs the ones it imports where they
are missing), the IHP SG13G2 kit under
`$PDK_ROOT`, KLayout and Magic for the drawn cells, flock (util-linux) to run one extraction at a time, OpenROAD-flow-scripts under
`$FLOW_HOME` with OpenROAD and Yosys for the control's flow, and `signoff`, the
project's sign-off tool. The last line of `signoff run` decides, and only
SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in
`signoff/pending`, which is not a sign-off.

## Layout of the repository

| Folder | Contents |
|---|---|
| analog/ | one block a file, and the top netlist abbacap.spice |
| rtl/ | the conversion control and its d_cosim wrapper |
| benches/ | ngspice testbenches, the model bench, the logic benches and their measurements |
| flow/ | OpenROAD flow configuration, constraints and the flow script of the conversion control |
| layout/ | one script a drawn block, their shared drawing helpers, the finger merge and the pictures' generator |
| abbacap/ | Python decoder and trim, installed with its command by `pip install .` |
| model/ | real-number SystemVerilog model and its long records |
| signoff/ | sign-off configuration, the copied limits and the pending list |
| tests/ | pytest tests, the control testbench and planted faults |
| doc/ | datasheet and its generator, design review table and design notes |
