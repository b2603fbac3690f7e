# Design notes

These are the design failures met while building abbacap, each with its cause and
its fix. Figures are from the schematic at tt (1.2 V, 27 C) unless a note says
otherwise.

## Converter side

**Comparator kept its previous decision.** The StrongARM nodes drove the output
NAND latch directly, and its input load depends on the state it holds. A few fF
of imbalance on those small nodes gave a latch offset of several mV that looked
like memory. Fix: identical inverters on both latch nodes, then a NOR-type
output latch.

**Top-plate parasitic near 200 fF.** The comparator input was 113 fF, mostly
gate area and Miller capacitance. A cascode on the preamplifier pair (VCAS near
1.0 V) cut it to 82 fF, so the top plate now carries 118 to 128 fF against the
150 fF budget. Because input capacitance follows the pair's area, this budget
caps the pair near 12 um2 and sets the preamplifier offset near 1.6 mV sigma.

**Preamplifier gain 4.2 instead of 6.** An 8u/1.5u pair ran in moderate
inversion (gm/Id near 10). Fix: 16u/0.75u in weak inversion, for a gain of 7.2.

**Excitation skew up to 440 ps.** The extra inverter in the EXB path, and the
PMOS turning on before the NMOS, let one stator move early and kick the
charge amplifier's input. Fix: predrivers with a strong PMOS and a weak NMOS,
and a cross-coupled pair tying the two gate nodes together. The skew is now
under 40 ps, and it is sensitive to the output widths.

**Ladder pair below its nominal level.** With 75 ohm reference sources the
ladder current pulled the (REFP, REFN) pair to 0.590 V, so a parasitic estimate
made from the nominal 0.6 V was wrong. The DAC bench now measures the pair.

## Control logic

**d_cosim port wider than 32 bits.** The Icarus shim uses 32-bit masks, so a
35-bit output vector put bits in the wrong places without an error. Fix: the
outputs are split into a 23-bit control vector and a 12-bit word vector.

**Icarus `$isunknown` on a wide concatenation.** Icarus 13 returned 1 for a
concatenation wider than 32 bits with no X in it. Fix: the testbench gathers the
outputs into one wire first.

**Slow transient from a small print step.** ngspice caps its time step at the
print step, so `tran 0.1n` took 130 s for 8.8 us where `tran 10n` took 14 s with
the same waveforms. The converter benches use a 10 ns print step.

## Benches

**No operating point for the whole converter.** The d_cosim outputs are 0 at an
operating point, so the reset switches and the sampling switches are open and
the amplifier inputs and DAC top plates float. Gmin and source stepping failed
in the power bench. Fix: the converter benches start with `uic` from the board
levels (supply, references and excitation levels set by `.ic`), which is a clean
power-up of the macro, and the first conversion is a warm-up.

**Bisection found a node instead of a variable.** In the noise bench the
control variables `low` and `high` were shadowed by a circuit node named LOW in
each new operating-point plot, so the precharge search wandered. Fix: no
control variable shares a name with a node (`level_low`, `target_cm`).

**DAC powered from ground in the noise bench.** The bench instantiated the DAC
with VDD tied to 0, which forward-biased the PMOS switch wells from REFP and
pulled VCM to 0.81 V. Fix: the instance takes VDD, and the bench prints the
operating point's common modes so such a shift shows.
