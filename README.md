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
loads, no layout yet) at tt (typical MOS, 1.2 V, 27 C), from the run named in
the last column. The limits are the specification's. Rows at the other corners
are judged by `signoff run` and listed in `signoff/pending` where they are not
met yet.

| Figure | Value | Limit | Run |
|---|---|---|---|
| Fine sweep function errors | 0 | 0 | `signoff sim signoff/abbacap.toml sweep_fine --corner tt` |
| Fine transfer error after trim | 0.60 steps | 1.0 steps | same |
| Coarse transfer error after trim | see below | 1.0 steps | `signoff sim signoff/abbacap.toml sweep_coarse --corner tt` |
| Fine input noise, estimate | 0.89 fF rms | 0.5 fF rms | `signoff sim signoff/abbacap.toml noise --corner tt` |
| Fine offset before trim, 3 sigma of 30 samples | 14.5 fF | 40 fF | `signoff sim signoff/abbacap.toml offset --corner tt` |
| Power, supply and reference pins | 0.669 mW | 0.8 mW | `signoff sim signoff/abbacap.toml power --corner tt` |
| CPU time of one conversion | 18.0 s | 15 s planned | sweep_fine log, 18 conversions in 330 s |

## Use

You run both sweeps at typical, with every point's word, decoded value and
error, with

    make typical

and the whole check (build the control logic for d_cosim, run the unit tests,
then `signoff run` on every configuration in `signoff/`) with

    make test

`make corners RANGE=fine` (or `RANGE=coarse`) runs one sweep at every corner.
`make layout`, `make extract`, `make model`, `make logic` and `make datasheet`
are not built yet and say so.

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
| abbacap/ | Python decoder, trim and the benches' measurements |
| signoff/ | sign-off configuration, the copied limits and the pending list |
| tests/ | pytest tests, the control testbench and planted faults |
| doc/ | design review table and design notes |
