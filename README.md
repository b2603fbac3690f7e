# abbacap

abbacap is a hard macro for a microcontroller's sensor hub on IHP SG13G2 at
1.2 V. It reads a differential capacitive MEMS accelerometer through a reset
charge amplifier and converts the result with an instantaneous floating-point
SAR: a sign, an exponent that picks Vref, Vref/2 or Vref/4, and a 7-bit
mantissa against that reference. A conversion takes 16 clocks of 4 MHz, so the
macro delivers 250 kS/s. Small inputs get 10-bit steps and large inputs coarser
ones.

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
signoff gives them. In that run the charge amplifier's two drawn cells, ota_fc
and ca_network, are simulated from their extracted layouts (Magic, with
capacitance), and the other blocks (bias, ref_ladder, exc_driver, boot_switch,
cdac, comparator and the kit's buffers) from their schematics. signoff's
netlist column says "schematic" for every row while any block is still
simulated from its schematic. The limits are the specification's. A figure in
bold misses its limit, and its row stands in `signoff/pending` with the reason.

<!-- results table: begin -->
<!-- results table: end -->

The CPU time is the sweep's ngspice analysis time over its conversions in the
whole run, with eight simulations sharing the cores. Alone at tt, a conversion
takes more (see the design notes, "Simulation time"); the plan's 8 s is not met.

`signoff run signoff/ca_core.toml` judges the two drawn cells alone: DRC, LVS,
the OTA's DC gain and the ratio of the two sides' feedback capacitance, at the
same four corners.

## Use

You run both sweeps at typical, with every point's word, decoded value and
error, with

    make typical

and the whole check (build the control logic for d_cosim, run the unit tests,
then `signoff run` on every configuration in `signoff/`) with

    make test

`make corners RANGE=fine` (or `RANGE=coarse`) runs one sweep at every corner.
`make layout` draws the charge amplifier's two leaf cells, ota_fc and
ca_network, into `build/layout/`, and `make extract` matches them against their
schematics and writes their extracted netlists to `build/extracted/`. The
benches simulate these netlists in place of the schematics. `make model`,
`make logic` and `make datasheet` are not built yet and say so.

## Tools

The project needs ngspice 45 with its d_cosim bridge to Icarus Verilog
(`ivlng.so`, `ivlng.vpi`), Icarus Verilog 13, Python 3.11 with numpy and
pytest, the IHP SG13G2 kit under `$PDK_ROOT`, and `signoff`, the project's
sign-off tool. The last line of `signoff run` decides, and only SIGNOFF PASS is
signed off. SIGNOFF OPEN means that everything that failed is listed in
`signoff/pending`, which is not a sign-off.

## Layout of the repository

| Folder | Contents |
|---|---|
| analog/ | one block a file, and the top netlist abbacap.spice |
| rtl/ | the conversion control and its d_cosim wrapper |
| benches/ | ngspice testbenches |
| layout/ | the script that draws the charge amplifier core, and its picture's generator |
| abbacap/ | Python decoder, trim and the benches' measurements |
| signoff/ | sign-off configuration, the copied limits and the pending list |
| tests/ | pytest tests, the control testbench and planted faults |
| doc/ | design review table and design notes |
