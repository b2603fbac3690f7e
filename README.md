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

Every figure below comes from the schematic (transistors with estimated wire
loads, no layout yet) in one whole `signoff run signoff/abbacap.toml` (the run
that `make test` makes) at the four corners of the specification: tt (typical,
1.2 V, 27 C), slow_hot (ss, 1.08 V, 85 C), slow_cold (ss, 1.08 V, -40 C) and
fast_cold (ff, 1.32 V, -40 C), with the resistor and capacitor corners that
signoff gives them. The limits are the specification's. A figure in bold misses
its limit, and its row stands in `signoff/pending` with the reason.

| Figure | tt | slow_hot | slow_cold | fast_cold | Limit |
|---|---|---|---|---|---|
| Fine sweep function errors | 0 | 0 | 0 | 0 | 0 |
| Fine transfer error after trim (steps) | 0.79 | 0.77 | **1.67** | 0.97 | 1.0 |
| Coarse transfer error after trim (steps) | 0.54 | 0.77 | **1.16** | **1.17** | 1.0 |
| Fine input noise, estimate (fF rms) | 0.445 | **0.532** | | | 0.5 |
| Fine offset before trim, 3 sigma of 30 (fF) | 12.8 | | | | 40 |
| Phase margin, reset / fine / coarse (deg) | 85 / 98 / 91 | 84 / 94 / 86 | 79 / 95 / 83 | 83 / 93 / 90 | 55 |
| CMFB phase margin (deg) | 73 | 76 | **19.9** | 73 | 45 |
| Settling error, fine / coarse (mV) | 0.03 / 0.01 | 0.25 / 0.02 | 0.18 / 0.50 | 0.01 / 0.01 | 0.5 |
| Start-up common-mode error (mV) | 6.1 | 5.3 | 7.8 | 2.4 | 10 |
| Power, supply and reference pins (mW) | 0.645 | | | | 0.8 |
| CPU time of one conversion (s) | 30 | 28 | 32 | 33 | 15 planned |

The CPU time is the sweep's ngspice analysis time over its 18 conversions, in
the whole run with eight simulations sharing the cores. The fine sweep alone
at tt took 18 s a conversion (`signoff sim signoff/abbacap.toml sweep_fine
--corner tt`), above the 15 s of the plan.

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
