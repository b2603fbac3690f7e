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

## Charge amplifier

**Idle 10.8 pF on VCM in fine amplify.** Parking the idle range capacitor on
VCM for the whole fine conversion, as first planned, raised the effective load
to 17 pF, and the fine settling error was 18.5 mV. Fix: the capacitor is parked
on VCM during the fine reset only, and both of its plates are shorted to the
output while amplifying, which gives the planned 10 pF.

**Slow CMFB refresh switches.** Minimum-size refresh switches put an RC pole
near 16 MHz in the common-mode loop, for 18% overshoot and 50 degrees. Fix:
4/8 um switches, now 73 degrees at tt.

**Reset gate too weak at slow_cold.** A 4/8 um transmission gate measured
8.8 kohm at 0.6 V at slow_cold. Fix: 10/20 um, now 2.0 kohm at 0.62 V. It still
exceeds 4 kohm between 0.53 and 0.58 V at slow_cold.

**Offset of the switched-capacitor CMFB.** The output common mode settles at VCM
plus the difference between the sink gate voltage that the OTA needs and VCTL.
The bias replica was 4 mV off, so the start-up error was 8.7 mV. Fix: the
replica sink is 13% wider than one unit, for 1.2 mV at tt. This is a tt trim
and the weak point across corners.

**OTA current 402 uA.** The reference mirror ran 0.36 V more Vds than its diode.
Fix: XMN1 at 0.95 um, now 380.6 uA (0.457 mW).

**Sampling switch tracking from t = 0.** A bootstrapped switch that tracks from
the start never charges its boost capacitor, and the fine settling error was
1.08 mV. In the charge-amplifier benches SMP is therefore high at the operating
point, falls during the reset, and then tracks.

## Runs at the corners

**R2, settling at slow_cold.** `signoff sim signoff/abbacap.toml settle
--corner slow_cold` first gave 2.38 mV (fine) and 2.16 mV (coarse) against
0.5 mV, with the tail Vds at -FS at 262 mV (fine) and 198 mV (coarse). The tail
stayed saturated, so the headroom case of R2 was not the cause. The error was a
slow tail of about 2 mV between 250 ns and 1.75 us, which the DAC's slow VCM
switches (see below) put on the sampling load. With the DAC mended the same run
gave 0.366 and 0.710 mV, and with the OTA current moved into the pair (see
Noise) 0.176 and 0.499 mV.

**R4, fine sweep at fast_cold.** The whole `signoff run` of the schematic put the
±0.9 pF points at words 0x367 and 0x168 (exponent 2, mantissa 103 and 104,
decoded -0.970 and +0.980 pF), well inside the DAC's reach of mantissa 127, so
nothing clips. Their trimmed errors are 1.23 and 0.43 steps.

**Transfer error at the other corners.** The same run gave 11.8 steps at
slow_cold for the fine range, mostly in exponent 0 (-0.1 pF read as
-0.132 pF), 1.23 steps at slow_hot and 1.23 at fast_cold. The coarse range missed
at slow_cold only (8.7 steps). The suspected cause is the DAC's single-device
switches to the (T5, T3) pair, which sit near mid-rail.

**R1, trim of an ideal quantiser.** With +1 mV of untrimmed offset on the fine
range, the staggered trim leaves a worst judged point of 0.375 step, against
0.499 step from single codes (`tests/test_decoder.py`). Over ±20 mV of offset and
gains of 0.9 to 1.1 in both ranges the worst case is 0.712 step.

## DAC at slow_cold

**Bottom plates to the (T5, T3) pair did not settle.** At slow_cold, passing
0.545 V (T3) costs about 300 kohm um in an NMOS, so the plate going to VL crept
down and only 65% of the BL6 step arrived 120 ns after the move (21.4 finest
steps of error). The idle bits' VCM switches were slow too, because at 0.62 V
only their PMOS conducts. The short DAC bench (ladder, held top plates,
comparator load) showed this before any change.

| Attempt | Change | Worst error 120 ns after a step, slow_cold |
|---|---|---|
| 1 | none (single NMOS to VL, single PMOS to VH) | 21.4 steps (SEL0), 5.7 steps (SEL1 to SEL0), 1 to 2 steps (SEL2, SEL1) |
| 2 | a PMOS beside every VL NMOS, a 16 um PMOS on the SEL0 selector, every switch PMOS well on the VH bus, VCM PMOS doubled | under 0.04 steps on SEL0 and SEL2, 0.13 to 0.18 on SEL1 |
| 3 | attempt 2, the SEL1 selector NMOS at 8 um, the VL NMOS of bits 6 to 3 doubled | 0.014 steps (0.027 at fast_cold, 0.011 at tt) |

The switch PMOS wells sit on VH, which is never below a bottom plate or VL, so
no junction is forward biased, and the PMOS is 4.5 times stronger at T3. The
layout will need a separate well on VH. The top-plate parasitic is 131 fF at
slow_cold and 116 fF at tt and fast_cold. With attempt 3 the fine sweep at
slow_cold improved from 11.8 to 2.33 steps. The remaining miss is the +0.1 pF
point that directly follows the -0.9 pF warm-up, which the DAC bench does not
reproduce, so the charge amplifier's reset at slow_cold is the next suspect.

## Noise

**The reset term was measured wrong.** The first noise bench multiplied the
integrated noise of v(PM, INX) in reset by C_in/Cf. That voltage also carries
noise that reaches the input nodes through the sensor and Cf far above the loop
bandwidth, mostly from the excitation driver's output devices (78% of the
figure), and such noise moves no charge through the reset switches, so none of
it is held. Fix: the bench sums the held charge from the plate voltages with
noiseless controlled sources weighted by the measured Cf and the corner's dummy
unit. An exact integration of the reset-switch currents in a scratch deck gave
181 uV at the output at tt, and the bench gives 187 uV.

**Reset run in the wrong state.** SMP and EXC were high in the reset run, and
PRE held the CMFB node, which opened the common-mode loop. At slow_hot the dummy
(22 pF) against the sensor (20 pF) turned common-mode noise into 418 uV of
differential noise. Fix: SMP, EXC and PRE are low as at the end of a reset, and
a noiseless 1 Gohm path gives the CMFB node its DC level.

With the corrected bench the original circuit read 0.513 fF at tt and 0.613 fF
at slow_hot. The reset term is set by gm1 over about 24 pF and by the reset
switch pole (460 ohm with 21 pF), both near 17 MHz. The parked 10.8 pF sits
behind its 5 kohm park switch and does not load the output above 3 MHz.

| Attempt | Change | Noise tt / slow_hot | Settle slow_cold fine / coarse | Kept |
|---|---|---|---|---|
| 0 | park switch four times wider | reset term -3.7% | not run | no |
| 1 | a quarter of the reset gate alone in the fine reset, the rest joins in the coarse reset | 0.471 / 0.556 fF | 0.366 / 0.710 mV | yes |
| 2 | attempt 1, tail 38 to 44 units, sinks and NMOS cascodes 19 to 16 units, so the pair carries 118 uA a side | 0.445 / 0.532 fF | 0.176 / 0.499 mV | yes |
| 3 | attempt 2, output load 2.4 to 4.8 pF | 0.423 / 0.507 fF | 0.603 / 0.421 mV | no, fine settling fails |

At slow_hot the preamplifier term is 80 uV against its 60 uV budget because its
gain falls from 7.3 to 3.7. The bench adds the low-frequency noise of the reset
and amplify runs, which cancels in practice, so the figure is about 35 uV
pessimistic below 160 kHz.

**Bisection ended 20 mV from VCM on the extracted core.** The first whole run on
the extracted core voided the noise figure at tt: the bisection of the precharge
level ended with the reset state's outputs 20.6 mV from VCM, and the bench took
10 minutes. Scratch copies of the deck showed why. From the fourth step of the
reset bisection on, each operating point failed gmin and source stepping and fell
back to ngspice's transient op, which does not settle through 1 Gohm, so the
bisection chased a moving answer. The same steps converged in a copy without
the held-charge sources (Eheld) set to their gains; with them set, even ideal
gains given in the netlist or behavioural sources in their place failed.
Raising rshunt to 1e12 did not help, nor did the command `reset` before the reset
state. Fix: a DC servo sets the precharge level, raising it by 1000 times the
output common-mode error through a 1 F pole near 2e-10 Hz, and one operating
point settles each state. In a scratch copy of the tt run the common-mode error
fell to 0.05 mV in both states, the OTA output noise (136.2 uV) and the preamplifier
noise (49.05 uV) were unchanged to four digits, the held reset noise moved from
25.83 to 25.85 uV, and the bench took 39 s in place of 10 minutes.

## Start-up and stability at the corners

**Start-up error at slow_cold.** After the OTA current moved into the pair, the
whole run gave 10.46 mV at slow_cold against 10 mV, because the bias replica of
the CMFB sink was trimmed at tt. The output common-mode error equals the
difference between the sink gate voltage the OTA needs and VCTL, and it moved
by 7.6 mV at tt and 5.0 mV at slow_cold between a replica sink of 6.8 um and one
of 6.0 um. With 6.2 um the start-up bench gave 6.1 mV (tt), 5.3 mV (slow_hot),
7.8 mV (slow_cold) and 2.4 mV (fast_cold). This is still a trim. A replica that
also copies the tail at its own Vds would track the corners instead. That replica was
built after the crossings (see Crossings).

**No operating point in the stability bench at slow_cold.** Every operating
point failed, gmin and source stepping included, because the switch and
bootstrap nodes float behind devices that are off. Fix: `.options rshunt=1e12`
in the charge-amplifier benches. The secant search for the precharge level then
stopped at its clamp of 0.38 V, because slow_cold needs 0.382 V, and divided by
zero when both first guesses railed the outputs. Fix: a bisection over 0.1 to
0.7 V.

**Common-mode margin at slow_cold.** The stability bench gives 19.9 degrees at
slow_cold (73 at tt) from a common-mode step of only -9 mV with 57% overshoot.
The step comes from a 2 ns PRE pulse, which moves the outputs four times less at
slow_cold than at tt, so the figure may be a measurement artefact as much as a
loop fault. The row stays pending.

**Fine transfer error at slow_cold.** With the DAC mended the fine sweep still
misses at slow_cold (2.69 steps). Both ±0.1 pF points, conversions 1 and 4 of
the sweep, sit about 4 fF below where the trim of conversions 10 to 17 puts
them, while the later points are within 0.32 step. A scratch copy of the bench
that released reset 3 us later (not kept) moved the +0.1 pF point from 2.69 to
1.67 steps and left -0.1 pF at 1.41 steps. This points to an offset that drifts
over the first tens of microseconds after power-up at slow_cold, which is still
to be found.

**Timestep too small in one mismatch sample.** Sample 28 of the offset bench
stopped at 4.25 us with 'timestep too small' under the trapezoidal rule. Fix:
the converter fixture integrates with gear, with which the same sample runs
through (ca_output_mv 0.084).

**Timestep too small at the sensor model.** With gear, the coarse sweep at
fast_cold stopped at 23.75 us, again at the branch of the ideal source that
drives the sensor's dC capacitor. Fix: 10 ohm between that source and the
capacitor (a 20 ps time constant), after which the run goes through
(1.17 steps) and all 30 offset samples run (3 sigma 12.8 fF).

**Settling run stopped at the reset edge.** After the bias replica change the
whole run lost settling at tt: the fine +FS run stopped at 4.4994 us, 0.4 ns into
the second reset's falling edge, with 'timestep too small' at node vdd, and the
other three runs at tt went through. A copy of that one run stopped at the same
time. With trtol=1 in place of ngspice's 7, with 100 pF on vdd, with abstol
1e-10, or with a 0.5 ns step limit, it ran through, and all four gave the same
differential output within 1 uV (0.48628 V early, 0.486321 V late). Fix: trtol=1
in the amplifier fixture, the only one of the four that tightens accuracy
instead of easing it or changing the circuit. It costs about a third more time
in the settle, start-up and stability runs (98 s against 73 s for the copy).

## Common-mode loop margin

**Margin from a formula instead of the loop.** The stability testbench took
pm_cm_deg from the overshoot of a transient common-mode step through a two-pole
formula. It read 19.9 degrees at slow_cold from a -9 mV step with 57% overshoot,
and 76.3 degrees by definition wherever the step did not overshoot. Fix: the
common-mode margin is a loop gain. In amplify the CMFB switches are static, so
the sense capacitors sit in parallel with the coupling capacitors and the loop is
continuous. The testbench drives its loop probes at the OTA outputs in phase,
turns the precharge switch off and gives the CMFB node its DC level through a
noiseless 1 Gohm path. That level is bisected until the output common mode sits
at VCM, because a fixed level rails the outputs (1% of sink mismatch into about
1 Mohm is a volt), and the run is void beyond 20 mV. pm_cm_deg is the worse of
the fine and coarse ranges.

The level that centres the outputs is 10 mV (slow_cold) to 32 mV (tt) below the
precharge level of the differential runs, because some tens of pA of leakage
flow through the 1 Gohm path. The bisection takes this up.

**What the 57% overshoot was.** A scratch copy of the transient (whole ca_core,
slow_cold, 14 us, with and without the PRE pulse) showed that nothing moves on
its own. Without the pulse the output common mode changes by 16 uV over 3 us. With
the pulse, PRE forces the CMFB node 13 mV up for about 3 ns, and the output common
mode follows the forced node to 14 mV below its start. When the switch opens,
the charge left on the node sets a final step of only -9 mV, because at slow_cold
the weak switch moves little charge in 2 ns and its turn-off injection returns
part of it. The output then recovers by 5 mV to its final value, monotonically and
with a 0.15 mV (3%) overshoot of its own. The formula read that 5 mV recovery as
overshoot of a -9 mV step. At tt the step is -35 mV and the output runs only
0.07 mV past its final value, so the formula gave a plausible 73 degrees there.
The transient stays in the testbench as a cross-check (pm_cm_step_deg), with the
run past the final value (cm_step_run_past_mv) and the recovery's own overshoot
(cm_step_recovery_overshoot_pct) printed beside it.

The figures below are from the schematic, each from
`signoff sim signoff/abbacap.toml stability --corner CORNER`.

| Corner | Fine CM margin, crossover | Coarse CM margin, crossover | Differential fine / coarse / reset | Step cross-check |
|---|---|---|---|---|
| tt | 96.6 deg, 30.4 MHz | 106.9 deg, 17.7 MHz | 98.4 / 91.1 / 85.5 deg | -34.7 mV step, 73.2 deg |
| slow_hot | 88.9 deg, 24.8 MHz | 106.0 deg, 17.2 MHz | 94.3 / 85.7 / 84.0 deg | -19.5 mV step, 76.3 deg (no overshoot) |
| slow_cold | 79.0 deg, 33.6 MHz | 88.3 deg, 32.4 MHz | 95.4 / 82.8 / 79.2 deg | -9.0 mV step, 19.9 deg, recovery 2.9% |
| fast_cold | 97.8 deg, 34.4 MHz | 100.5 deg, 21.0 MHz | 93.2 / 89.7 / 83.4 deg | -53.0 mV step, 73.3 deg, recovery 1.6% |

**CMFB level out of reach at fast_cold.** The first fast_cold run was void: the
bisection of the hold level stopped at its 0.1 V bound with the outputs at
0.36 V. The CMFB node sat at 0.286 V while the source needed 0.053 V, so about
230 pA of leakage flows into the node at fast_cold. This loads only the 1 Gohm
testbench path, because in the circuit the refresh restores the node every
conversion. Fix: the common-mode search spans -1.5 to 2 V, and the run prints
the node voltage beside the level. The differential searches keep their range.

The cross-check depends on the VCTL level the step starts from. A first run that
took the level from the common-mode configuration (10 mV higher) read a -9.3 mV
step and 8.5 degrees at slow_cold, while the loop gain was the same.

**Bisection failed on the extracted core at slow_cold.** The first whole run on
the extracted ota_fc and ca_network ran out of its 30 minutes in the stability
testbench at slow_cold. Both common-mode configurations fell back to ngspice's
transient op on nearly every step of the bisection, some steps failed outright
('timestep too small'), and the fine one ended with the outputs at 0.742 V,
122 mV from VCM. The schematic at the same corner converged on every step. The
loop's DC gain from the hold level to the output common mode is in the
thousands, so a fixed level sits on a knife edge, and the transient op does not
settle through 1 Gohm. Fix: the common-mode configurations no longer bisect. A
DC servo behind the same 1 Gohm path raises the level by 1000 times the output
common-mode error, through a 1 F pole near 2e-10 Hz that keeps it out of every
AC run, and one operating point finds the level. The differential
configurations keep their bisection, which converged. With the servo
(`signoff sim signoff/abbacap.toml stability --corner slow_cold`, extracted core)
the output common mode sat 0.02 mV from VCM, and the margins were 76.0 degrees
fine and 85.8 degrees coarse at 28.3 and 27.0 MHz, against 79.3 and 88.5 degrees
from the schematic in a run beside it.

## Testbenches

**One fixture for the charge amplifier testbenches.** The stability, settle and
startup testbenches repeated the same supply resistor, VCM, excitation levels,
bias current, reference pairs, sampling network and simulator options. These now
sit in one included fixture, and each testbench keeps its supply source, its
controls, its sensor and its ca_core (or ota_fc and ca_network) instance. The
noise testbench stays apart because its references differ (a ladder gives VCM,
20 ohm references, 10 ohm excitation levels, a 10 Mohm bias source to VDD), so
sharing the fixture would change its figure. Before and after, from the
schematic at tt:

| Testbench | Before | After |
|---|---|---|
| stability | pm_cm_deg 96.477, pm_fine_deg 98.406, pm_coarse_deg 91.130, pm_reset_deg 85.525 | 96.477, 98.406, 91.130, 85.525 |
| settle | error_fine_mv 0.030105, error_coarse_mv 0.005717 | 0.030108, 0.005719 |
| startup | cm_error_mv 6.0985 | 6.0985 |

**Stator load in the converter fixture.** The sensor's dC part is driven from a
controlled source, so each stator drove only 9 pF. Each stator now also carries
the missing 1 pF to ground, so the excitation driver sees the sensor's 10 pF and
the proof mass still sees 20 pF. The sweeps at tt (`signoff sim signoff/abbacap.toml
sweep_fine --corner tt`, and sweep_coarse alike, schematic) gave the same words
as before: 0.7901 and 0.5408 steps, function_errors 0.

## Simulation time

**Where a conversion's time goes.** A scratch copy of the fine sweep with three
conversions (13.4 us at tt, schematic, `rusage all`) took 24,431 Newton
iterations over 6,125 accepted and 1,201 rejected time points. Loading the
matrix took 54.1 of the 61.1 s, factoring 3.4 s and solving 1.0 s, so the time
is spent evaluating devices. The converter holds about 400 PSP transistors
(cdac 153, the 24 kit buffers of the control 96, ca_network 58, comparator 29,
boot switches 22, exc_driver 18, bias 16, ota_fc 11), which comes to about
2.9 million transistor evaluations a conversion. KLU in place of Sparse 1.3 gave
the same time, and ideal capacitors in place of every cap_cmim left the
iteration count unchanged (24,511). Each conversion takes about 1,900 time points.
About two thirds of them fall within 3 ns after a clock edge, where the control
outputs switch (rising edges) and the comparator fires (falling edges). Between
edges the step is held at the 10 ns print step.

ngspice cuts trtol from 7 to 1 for the whole circuit when it holds any XSPICE
device (log line "Reducing trtol to 1 for xspice 'A' devices"). The control
variable xtrtol sets that value instead.

**Attempts.** Each short run was compared with a tight reference run
(reltol=1e-4, 61,482 iterations) on the differential top-plate voltage just
after sampling, in the three conversions. The baseline itself differs from the
reference by -0.026 to -0.042 mV. One finest step is 1.17 mV.

| Attempt | Change | Iterations, short run | Top plate against reference (mV) | Kept |
|---|---|---|---|---|
| 0 | baseline (gear, reltol 1e-3, trtol 1) | 24,431 | -0.036, -0.042, -0.026 | |
| 1 | xtrtol 7 | 15,716 | -0.104, -0.111, -0.017 | no |
| 2 | trapezoidal rule | 20,738 | -0.012, +0.009, +0.034 | no, see below |
| 3 | trapezoidal, xtrtol 7 | 13,390 | -0.039, -0.123, -0.165, one word moved | no |
| 4 | print step 20 ns | 23,052 | | no |
| 5 | trapezoidal, print step 20 ns | 20,489 | +0.125, +0.148, +0.169 | no |
| 6 | trapezoidal, chgtol 1e-13 | 13,789 | -0.227, -0.313, -0.401 | no |
| 7 | trapezoidal, DAC bridge edges 1 ns in a scratch copy of the control netlist | 22,795 | -0.023, -0.010, -0.015 | no |
| 8 | abstol 1e-9, vntol 1e-4 | 22,001 | -0.032, -0.040, -0.023 | part of 10 |
| 9 | abstol 1e-8, vntol 1e-3 | 20,661 | -0.042, -0.052, -0.028 | no |
| 10 | abstol 1e-9, vntol 1e-4, xtrtol 2 | 18,865 | -0.068, -0.059, -0.043 | yes |
| 11 | abstol 1e-8, vntol 1e-3, xtrtol 3 | 16,720 | -0.057, -0.031, -0.016 | no, moved the coarse trim |

The trapezoidal rule was the most accurate, but a whole coarse sweep with it
(abstol 1e-10, vntol 1e-5, xtrtol 2) stopped at 60.25 us with 'timestep too
small', as the offset bench once did, so gear stays. A 20 ns print step costs
accuracy because on the large output and top-plate nodes the truncation error
is bounded by chgtol alone, and the 10 ns cap is what holds those waveforms.

Whole sweeps at tt, schematic, three runs sharing the machine with other work:

| Run | Settings | Iterations | conversion_cpu_s | sweep_fine steps | sweep_coarse steps |
|---|---|---|---|---|---|
| `signoff sim signoff/abbacap.toml sweep_fine` (and coarse) | baseline | about 134,000 (estimated from the short run) | 17.08 / 16.62 | 0.7901 | 0.5408 |
| scratch copy | trapezoidal, abstol 1e-10, vntol 1e-5 | 109,427 | 15.00 / 15.36 | 0.7901, same words | 0.5408, same words |
| scratch copy | attempt 10 | 108,957 / 108,520 | 15.06 / 14.58 | 0.7901, same words | 0.5408, same words |
| scratch copy | trapezoidal, abstol 1e-10, vntol 1e-5, xtrtol 7 | 74,331 | 11.06 | 0.4848 | not run |
| scratch copy | attempt 11 | 96,600 | 11.84 / 12.18 | 0.7901, same words | 0.7522, a trim word moved |
| `signoff sim signoff/abbacap.toml sweep_fine` (and coarse) | attempt 10, in the sweep decks | as above | 10.85 / 10.65 | 0.7901, same words | 0.5408, same words |
| scratch copy of the old sweep_fine, run beside the line above | baseline | | 14.26 | 0.7901 | |

The CPU figures move with the load on the machine, so only runs made side by
side compare. Run together, the old and new fine sweeps took 14.26 and 10.85 s a
conversion, a quarter less. The sweeps now run with attempt 10. No setting that
kept the transfer figures came near 8 s, because the time is set by the number of
transistor evaluations at the clock edges.

**Extracted core three times slower.** On the extracted ota_fc and ca_network a
fine sweep at tt took 33.5 s of CPU a conversion (`signoff sim
signoff/abbacap.toml sweep_fine --corner tt`, 614.8 s of analysis, transfer error
0.502 steps), against 17.0 s for the schematic in a run beside it (0.498 steps).
Magic writes every finger as its own transistor, so the extracted ota_fc holds
278 PSP instances where the schematic holds 11, and ca_network 108 where it
holds 62. A scratch copy of the same extracted netlist with each set of parallel
fingers merged into one instance (same W, L, junction areas and every parasitic
capacitor) took 344.4 s, or 18.7 s a conversion, with the same words. The
device count is the whole difference, and the parasitic capacitors cost almost
nothing. The schematic took 17.0 s in that run, against 10.9 s in the runs
above, which were made before the two reset controls, the refresh and the
comparator's held gates were added. The two were not run side by side, so how
much of the difference is circuit and how much is load is not known. Either way
the plan's 8 s is out of reach with these netlists and settings, and the
drawn OTA's finger count is the largest part of what can still be cut.

**Wider OTA fingers, attempt 13.** A scratch branch drew the OTA with the same
total widths in fewer, wider fingers (tail 11 um x 5 a piece, pair 25 um x 2,
folding sources 38 um x 10, PMOS cascodes 40 um x 2, NMOS cascodes 16 um x 1,
sinks 24 um x 1), which would have cut the extracted ota_fc from 278 to 130
instances. It failed twice. The 38 and 40 um PMOS fingers broke LU.a (P+ active
more than 20 um from an NWell tie), and the OTA found no bias point, in the
extracted layout and in the schematic with the new finger counts alike. The
tail, folding sources, cascodes and sinks are copies of unit devices in the bias
cell, and the kit's model gives a finger's current per um a strong dependence on
its width. Single-transistor runs at tt gave 0.52 uA/um for a 10 um PMOS finger
at the VBP gate voltage, 0.28 uA/um at 20 um and 0.008 uA/um at 38 um, and the
gate voltage at a fixed current per um moved by -17 to -33 mV for the NMOS
widths above. These finger widths are tied to the bias cell's units. Widening
the input pair alone (25 um x 2, 254 instances) passed DRC, LVS and the OTA gain
rows, but a fine sweep at tt took 34.3 s a conversion against 33.5 s on a loaded
machine, with the same transfer error, so it was not kept.

**Looser reltol, attempts 15 to 17.** With the merged extracted core and the
current circuit, `signoff sim signoff/abbacap.toml sweep_fine --corner tt -j 1`
alone took 13.9 s of CPU a conversion (0.502 steps), and sweep_coarse 13.8 s
(0.4947 steps). Scratch copies of those two run decks differed only in reltol
(the decks' default 1e-3), and ran two to four at a time on 8 cores.

| Attempt | reltol | Fine: conversion_cpu_s / steps | Coarse: conversion_cpu_s / steps | Kept |
|---|---|---|---|---|
| | 1e-3 (as the decks) | 13.9 / 0.502 | 13.8 / 0.4947 | |
| 15 | 2e-3 | 12.2 / 0.502 | not run | no, far from 8 s |
| 16 | 5e-3 | 9.1 / 0.566, the trim words moved | 9.5 / 0.680 | no, coarse moved 0.19 step |
| 17 | 1e-2 | 8.0 / 1.133 | 7.9 / 0.493 | no, fine moved 0.63 step |

Only reltol 1e-2 reaches the plan's 8 s, and there the fine sweep fails its
row. conversion_cpu_time stays open with 13.9 s alone at tt.

## Reset at slow_cold

**Input common mode charged through the quarter gate.** The fine sweep at
slow_cold missed by 1.67 steps at ±0.1 pF, conversions 1 and 4 of the sweep. A
scratch copy of the sweep that saved the amplifier nodes (schematic,
`signoff sim` on a scratch configuration, slow_cold) showed why. During the fine
reset the output common mode sat at 623 mV, while the input nodes' common mode
approached it with a time constant of about 200 ns (646 to 627 mV within one
reset). That is the quarter gate near 9 kohm in its dead zone into some 21 pF.
The common-mode current that still flowed at the end of the reset met the
dummy (22 pF at cap wcs) against the 20 pF sensor, which left up to 0.5 mV
across the reset switches differentially and 0.14 to 0.33 mV on the outputs.
At tt the same figure was 0.002 mV. Fix: RSTW, a new control from the
conversion control, closes the whole gate for the first 375 ns of a fine reset,
and the quarter gate alone finishes it (the last 125 ns), so the noise bandwidth
at the end of the reset stays that of the quarter gate. The residue at the end of
the reset fell to 0.03 mV or less, and the sweep's worst point to 1.35 steps.

**Output common mode held by 0.2 pF during the reset.** The same run showed the
rest of the error. The CMFB refreshed its sense capacitors during the reset,
so the output common mode in the reset was held by the 0.2 pF coupling capacitors
alone, and it settled several mV away from its level in the amplify phase (6.5 mV
at slow_cold in the steady state, 1.7 mV at tt). After power-up that difference
took five conversions to settle (-19.6 mV in conversion 1, 1.7 mV in conversion
4). When the output common mode moves after the reset opens, the input nodes
follow through Cf, and unequal input capacitances turn the step into a
differential error of about the step times (C_dummy - C_sensor)/(C_in + Cf), or
1.6 mV for a 20 mV step at cap wcs. Fix: the sense capacitors stay on the outputs
through the reset and the amplify phase and are refreshed by RFSH, a second new
control, in clocks 7, 9, 11, 13 and 15, after the sample is taken. Five
refreshes a conversion settle the CMFB within the first conversion after
power-up. The output common mode at the end of the reset and at sampling now
agree within 1.6 mV from conversion 1 on, and within 0.4 mV in the steady state.

| Attempt | Change | Fine sweep at slow_cold | Kept |
|---|---|---|---|
| 0 | none | 1.67 steps (+0.1 pF), -0.1 pF at 1.41 | |
| 1 | RSTW: whole gate for the first 375 ns of the fine reset | 1.35 steps (+0.1 pF), -0.1 pF at 0.45 | yes |
| 2 | attempt 1 and RFSH: CMFB refreshed after sampling, five times a conversion | 0.79 steps (-0.9 pF), ±0.1 pF at 0.19 and 0.06 | yes |

The runs were `signoff sim` of a scratch copy of sweep_fine with amplifier nodes
saved, schematic, slow_cold. The worst point after attempt 2 is in exponent 2,
which is the DAC nonlinearity of the next section.

After attempt 2 at tt (schematic): `signoff sim signoff/abbacap.toml noise --corner tt`
gave 0.4444 fF (0.4447 before), `settle --corner tt` gave 0.029 mV fine and
0.006 mV coarse, and `startup --corner tt` gave 6.98 mV (6.18 mV with attempt 1
alone). The noise bench holds RSTW and RFSH low, which is the state at the end of
a fine reset.

The two controls change the ports of ca_core and ca_network. RSTW follows RST
and RFSH follows PRE in both port lists.

## Layout of the charge amplifier core

`layout/ca_core.py` draws the two leaf cells from the kit's PCells. Every row of
devices sits over a channel of Metal4 tracks, one for each net of the row, and
Metal5 trunks at the cell's left edge join the channels. The input pair is
common-centroid (ABBA over BAAB) with a dummy finger at each row end, and the
output sinks, NMOS cascodes and PMOS cascodes follow the same pattern. The
folding sources have 38 fingers, which do not split into four equal pieces, so
they are two pieces of 19 fingers a side in a cross-coupled pair of rows (AB
over BA). The feedback array has eight columns of three 1.2 pF units, wired as
mirror images about its axis, inside a ring of 26 dummy units. A dummy's plates
are tied together, to its column's output plate or to VSS at the sides, so that
LVS drops it. The dummy sensor units sit two on each side of the axis, beside
the switch transistors.

The nets of the two sides run in pairs (PM and INX, RP and RN, OUTN and OUTP
and so on) on neighbouring tracks with a VSS shield track on either side, and
both nets of a pair get the same span. PM, INX, RP, RN, the OTA inputs and CMFB
keep 2 um of extra space, and their trunks have quiet nets (VSS, VCM, VDD, VCTL
or the bias lines) beside them. OUTN and OUTP, FN and FP, and SN and SP have a
further shield track between them, and the outputs keep 1 um of extra space.
The OTA's rows are ordered so that each inner node's rows lie together (tail,
pair, folding sources, PMOS cascodes, NMOS cascodes, sinks).

| Cell | Size (um) | Area (um2) | DRC | LVS | Wiring (fF) |
|---|---|---|---|---|---|
| ota_fc | 84.1 x 385.5 | 32,406 | clean | match | 1,212 |
| ca_network | 393.5 x 420.2 | 165,333 | clean | match | 2,926 |

The figures are from `signoff run signoff/ca_core.toml`, which ends with
SIGNOFF PASS. `signoff extract` takes about 2 s a cell.

**MIM top plates left open.** The first LVS run found 40 groups of cap_cmim in
the layout against 12 in the schematic, with the dummy sensor, CMFB, load and
dummy units all lacking their top plates. The kit's cmim PCell draws its
TopMetal1 plate 0.28 um inside the MIM edge for the larger sizes, and the
TopMetal1 strips that leave each plate started at the MIM edge, so they never
touched the plate. Fix: every strip and tie starts 2 um inside the plate.

**TopVia1 enclosure at the dummy ties (TV1.d).** 26 ties beside the dummy units
had 0.39 um of TopMetal1 around their TopVia1 against 0.42 um. Fix: the via
moved 0.05 um towards the MIM, which still leaves it 0.49 um outside.

**Wire loads refused by LVS.** LVS refused the estimated wire loads of
ca_network (XWPM, XWINX, XWOUTP, XWOUTN, XWCMFB) as elements that cannot be
drawn. They were removed from the schematic, because the extracted netlist now
carries the real wiring.

**Start-up common mode off by 10.4 mV at tt.** The first extracted run of the
start-up bench gave 10.36 mV against 10 mV (6.07 mV on the schematic), with
the outputs 14 mV apart. The channel tracks were in alphabetical order, so PM
ran beside PRE (11 fF) and PARK_B (13.5 fF), PM beside OUTP (42 fF), and CMFB
beside OUTN (19.7 fF against 1.3 fF to OUTP). Each switching edge of PARK_B put
about 16 fC on PM after the reset opened. Fix: the guard space and quiet
neighbours above. The start-up bench then gave 3.33 mV at tt with the outputs
0.36 mV apart, and 6.2 mV, as on the schematic, with the final layout.

**Feedback sides 0.23% apart in the coarse range.** With the guard space alone
the P side's coarse feedback was 0.9977 of the N side's, because RN ran beside
OUTP (80.6 fF) while RP ran 47.5 fF beside OUTN, and RP and RN each coupled
50 to 57 fF to RNG, RNG_B, RST or PRE_B. Mirroring the track order about the
middle of each channel moved the error to the fine range (1.005), because a
stub that drops from a row crosses every track above its own, so a mirrored
order is not mirrored for the stubs. Fix: each pair on neighbouring tracks
between VSS shields, with equal spans. PM to OUTN and INX to OUTP are now 33.5
and 31.8 fF, RP to OUTN and RN to OUTP 52.1 and 52.0 fF, and the ratio is
within 0.073% in both ranges at every corner.

**Coarse settling 0.517 mV at slow_cold.** With the shields in place the
settle bench gave 0.517 mV against 0.5 mV in the coarse range at slow_cold
(0.50 on the schematic). Each output carried about 740 fF of wiring, 171 fF of
it to the other output, which loads the differential mode twice, and FN and FP
carried 274 fF each, because their trunk ran the whole height of ota_fc from
the pair's rows to the folding sources. Fix: the OTA rows reordered so that
each inner node's rows lie together, signal tracks of 0.5 um in place of 1 um,
and a shield between the two nets of the output and inner-node pairs. OUTN now
carries 444 fF in ca_network and 105 fF in ota_fc, with 48 fF to OUTP, and the
bench gives 0.452 mV at slow_cold.

**Area of the first floorplan.** Rows stacked one above the other gave
ca_network a box of 599 x 339 um (0.203 mm2), mostly empty beside the narrow
transistor rows. Fix: the small capacitors and the dummy sensor units sit in
the transistor rows, symmetric about a common axis, which brought the box to
382 x 362 um before the shields and 394 x 420 um with them.

**Extracted simulation time.** Magic extracts one device a finger, so ota_fc
becomes 278 MOS instances and ca_network 104 (12 and 58 in the schematics), with
about 500 capacitors. One settle run at tt took 214 s of CPU extracted against
103 s on the schematic. A copy of the two netlists with the fingers of each
device merged into one instance (same nodes, ng the count, areas summed) took
118 s, but it is not used.

Results of the drawn cells, extracted, at tt unless a corner is named. The rows
of the layout's own configuration come from `signoff run signoff/ca_core.toml`,
the others from `signoff sim signoff/abbacap.toml BENCH --corner CORNER`.

| Figure | Extracted | Schematic |
|---|---|---|
| OTA DC gain, tt / slow_hot / slow_cold / fast_cold (dB) | 52.5 / 49.9 / 49.2 / 54.9 | |
| Feedback P over N, fine, tt / fast_cold | 1.00066 / 1.00073 | |
| Feedback P over N, coarse, tt / fast_cold | 1.00011 / 1.00013 | |
| Settling error, fine / coarse (mV) | 0.063 / 0.0041 | 0.027 / 0.0056 |
| Settling error at slow_cold, fine / coarse (mV) | 0.305 / 0.452 | 0.18 / 0.50 |
| Start-up common-mode error (mV) | 6.2 | 6.1 |
| Start-up common-mode error at slow_cold (mV) | 8.5 | 7.8 |
| Phase margin, reset / fine / coarse / common mode (deg) | 83.5 / 97.4 / 90.3 / 73.0 | 85 / 98 / 91 / 73 |
| Fine input noise, estimate (fF rms) | 0.438 | 0.445 |
| CPU time of one settle run (s) | 214 | 103 |

The schematic figures of settling and start-up at tt are from runs with
`--schematic` after the wire loads left ca_network. The other schematic
figures are the earlier corner runs', with wire loads.

## DAC reference pairs at fast_cold

**The comparator's input charge made the wide pairs 0.7% strong.** The coarse
sweep at fast_cold missed by 1.17 steps in exponents 1 and 2 while its
exponent-0 points stayed within 0.56 step. The DAC pair bench (benches/dac_pairs.sp:
ladder, sampling switches, DAC and comparator, each pair's step found from the
input that code 100 balances) gave the (REFP, REFN) pair 0.68 step and the
(T6, T2) pair 0.77 step above four and two times the (T5, T3) pair, in steps of
128 at full code. The ladder taps were exact within 0.05%. Code 25 on the
(REFP, REFN) pair with the small input of the (T5, T3) run gave exactly four times
its step, and with the comparator replaced by a linear 80 fF the three pairs were
exact for every input. The error was therefore the preamplifier pair's gate
charge, which changes as the pair steers, and which the top plates carried from
the sampled voltage back to balance. Fix: the preamplifier gates are held at
VCM while SMP is high and join the top plates through a transmission gate about
1 ns after the sampling switches open (1.3 ns at fast_cold, 2.1 ns at
slow_cold, against 0.08 and 0.17 ns for the sampling switch to open). Their
charge is then the same at the start of a conversion and at its end, and the
comparator's input capacitance drops out of the gain. The comparator gained the
ports SMP and VCM.

| Attempt | Change | ref_error_steps / half_error_steps | Kept |
|---|---|---|---|
| 0 | none | 0.68 / 0.77 (fast_cold) | |
| 1 | gates held at VCM while tracking, 4/8 um connecting gate | 0.025 / -0.013 (fast_cold) | no, preamplifier noise 57 uV against 45 uV at tt |
| 2 | attempt 1 with a 12/24 um connecting gate | 0.022 / -0.012 (fast_cold), 0.026 / -0.006 (slow_cold) | yes |

Attempt 1 also gave 0.019 / -0.008 at tt and 0.013 / -0.005 at slow_hot. The
runs were `signoff sim` of benches/dac_pairs.sp on a scratch configuration,
schematic. The connecting gate's resistance adds to the preamplifier's input
noise, which the noise bench sees because its preamplifier instance connects
through the gate.

With both fixes in place (schematic):

| Run | Corner | Figure |
|---|---|---|
| `signoff sim signoff/abbacap.toml sweep_coarse --corner fast_cold` | fast_cold | transfer_error_steps 0.456 (was 1.17) |
| `signoff sim signoff/abbacap.toml sweep_fine --corner slow_cold` | slow_cold | transfer_error_steps 0.662 (was 1.67) |
| `signoff sim signoff/abbacap.toml noise --corner tt` | tt | input_rms_ff 0.4465 (was 0.4447) |
| `signoff sim signoff/abbacap.toml noise --corner slow_hot` | slow_hot | input_rms_ff 0.5266 (was 0.532) |
| `signoff sim signoff/abbacap.toml startup --corner slow_cold` | slow_cold | cm_error_mv 4.13 (was 7.8), before the comparator change |
| `signoff sim signoff/abbacap.toml stability --corner tt` | tt | pm_reset 82.7, pm_fine 98.4, pm_coarse 91.1, pm_cm 73.2 deg |

The held gates sample kT/C on about 80 fF, which reaches the top plates
divided by about 30 and is left out of the noise estimate (under 10 uV
differential).

## Crossings

The crossings of the specification's ranges were run once with `make crossings`
(benches/crossings.toml), schematic, after the reset and comparator changes.
The short benches were not run at slow_cold here, because slow_cold is a corner
of the locked file and CI runs them there.

| Crossing | Corner | Bench | Figures |
|---|---|---|---|
| slow and cold | ss, 1.08 V, -40 C, res and cap wcs | sweep_fine | transfer_error_steps 0.66, function_errors 0 |
| fast and hot at low supply | ff, 1.08 V, 85 C, res and cap bcs | sweep_fine | transfer_error_steps 1.08 (-0.9 pF, exponent 2; +0.9 pF at 0.15), function_errors 0 |
| | | settle | error_fine_mv 0.057, error_coarse_mv 0.088, tail Vds 353 / 296 mV |
| | | startup | cm_error_mv 23.5 |
| | | stability | pm_reset 84.4, pm_fine 98.6, pm_coarse 92.0, pm_cm 73.4 deg |
| | | dac_pairs | ref_error_steps 0.035, half_error_steps -0.005 |
| slow transistors, fast passives | ss, 1.08 V, 27 C, res and cap bcs | sweep_fine | transfer_error_steps 0.56, function_errors 0 |
| | | settle | error_fine_mv 0.113, error_coarse_mv 0.044, tail Vds 257 / 197 mV |
| | | startup | cm_error_mv 0.76 |
| | | stability | pm_reset 81.8, pm_fine 93.6, pm_coarse 83.6, pm_cm 64.7 deg |
| | | dac_pairs | ref_error_steps 0.011, half_error_steps -0.007 |
| fast transistors, slow passives | ff, 1.32 V, 27 C, res and cap wcs | sweep_fine | transfer_error_steps 0.53, function_errors 0 |
| | | settle | error_fine_mv 0.021, error_coarse_mv 0.007, tail Vds 331 / 281 mV |
| | | startup | cm_error_mv 13.2 |
| | | stability | pm_reset 83.4, pm_fine 92.4, pm_coarse 89.5, pm_cm 73.5 deg |
| | | dac_pairs | ref_error_steps 0.021, half_error_steps -0.009 |

Two crossings missed. The start-up error exceeded 10 mV with fast transistors (23.5 mV
hot at low supply, 13.2 mV at 1.32 V with slow passives), because the CMFB's bias
replica was a trim at tt (see Start-up and stability at the corners). The replica
now copies the tail as well (see below). The fine sweep
misses by 1.08 steps at -0.9 pF when fast and hot at low supply, while +0.9 pF
is within 0.15 step.

**Crossings after the OTA and bias changes.** The benches of `make crossings`
were run again (`signoff sim benches/crossings.toml BENCH --corner CORNER`,
schematic, four at a time) after the changes of
the sections Settling time constant at the slow corners, Range switch at coarse
full scale and the fix of the fine sweep below. Every figure meets its limit.

| Crossing | sweep_fine steps | settle fine / coarse (mV) | startup (mV) | pm reset / fine / coarse / cm (deg) | dac_pairs ref / half error (steps) |
|---|---|---|---|---|---|
| slow and cold | 0.577 | 0.034 / 0.017 | 4.87 | 88.9 / 101.5 / 92.2 / 87.2 | 0.024 / -0.008 |
| fast and hot at low supply | 0.466 | 0.273 / 0.159 | 9.07 | 77.6 / 91.7 / 89.4 / 95.0 | 0.037 / -0.006 |
| slow transistors, fast passives | 0.469 | 0.012 / 0.062 | 6.27 | 80.6 / 96.8 / 91.9 / 95.0 | 0.017 / -0.009 |
| fast transistors, slow passives | 0.524 | 0.012 / 0.023 | 6.44 | 80.2 / 91.4 / 89.7 / 95.1 | 0.022 / -0.008 |

Start-up with fast transistors, hot, at 1.08 V has the least margin: on the
schematic the outputs end 9.07 mV below VCM, and on the extracted core
(`signoff run signoff/crossings.toml`) 6.69 mV. The lower output common mode
of the replica sink's change costs that margin. The fine settling there is
the switch leakage of the section Range switch at coarse full scale.

**Start-up with fast transistors.** A scratch deck (bias cell and ota_fc from
the schematic, OTA in its reset connection with the inputs tied to the opposite
outputs, CMFB gate swept by a source) compares VCTL with the sink gate voltage
that puts the output common mode at 0.62 V. In steady state the switched-capacitor
CMFB leaves the output common mode off by exactly that difference.

| Corner | VCTL (V) | Needed (V) | Needed - VCTL (mV) | startup cm_error_mv |
|---|---|---|---|---|
| tt | 0.2858 | 0.2835 | -2.3 | 4.33 |
| slow_hot | 0.2883 | 0.2863 | -2.0 | 4.76 |
| slow_cold | 0.3750 | 0.3825 | +7.4 | 4.08 |
| fast_cold | 0.2880 | 0.2863 | -1.7 | 4.17 |
| ff, 1.08 V, 85 C, bcs | 0.1979 | 0.1802 | -17.7 | 23.5 |
| ff, 1.32 V, 27 C, wcs | 0.2431 | 0.2346 | -8.5 | 13.2 |
| ss, 1.08 V, 27 C, bcs | 0.3310 | 0.3347 | +3.7 | 0.76 |

The start-up figures are the whole run's (extracted core, first four rows) and
the crossing runs' (schematic). The difference spans 25 mV, so no size of the
replica sink brings both ends within 10 mV. The replica copies one folding-source
unit into one sink unit, but each OTA sink carries (38 I_source - 22 I_tail)/16 of
the unit currents, so any drift of the tail against the folding source reaches
the sinks 2.4 times over, and the tail's reference diode sits at a lower Vds than
the tail. A replica that tracks needs the tail in it: a half-circuit copy at the
ratio 19 : 11 : 8 (folding source, tail and sink units, 95 uA more from the
supply and within the power row at tt), or a tail reference held at the tail's
own Vds, which needs VCM in the bias cell.

Fix: the bias cell's replica is now the half-circuit copy, with half an input
device whose gate sits at VCM (a new bias port), so the replica's tail runs at
the tail's own Vds. In the same scratch deck the difference fell to -1.1 to
-3.2 mV at all seven corners above, and the power at tt rose from 0.647 to
0.757 mW against 0.8 mW (`signoff sim signoff/abbacap.toml power`).

**Coarse settling at slow_cold after the new replica.** With an exact half sink
(48 um) the outputs sat 4 to 9 mV below VCM at every corner after start-up,
an offset that the static check above does not include, where the old trimmed replica had held them
about 4 mV above VCM at slow_cold. The whole run then gave 0.525 mV of coarse
settling at slow_cold against 0.5 mV, because the -FS step pulls the input
common mode down and the tail's Vds fell from 166 to 159 mV. The same bench
(`signoff sim signoff/abbacap.toml settle --corner slow_cold`, extracted core)
gave 0.147 mV with the old replica, 0.528 mV with 48 um and 0.280 mV with the
replica sink 17% wider (56 um), with the tail at 169 mV. The 56 um sink lifts
the output common mode by about 10 mV at every corner. Start-up then read
4.71 mV (slow_cold) and 6.73 mV (fast_cold) on the extracted core, and the
crossings configuration below gave 7.89 mV (tt), 5.48 mV (ff, 1.08 V, 85 C),
6.34 mV (ss, bcs) and 7.22 mV (ff, 1.32 V, wcs). The start-up error now lies on
the positive side everywhere, which costs margin at tt against the old 4.3 mV,
and the coarse settling at slow_cold is the row that sets the trim.

signoff/startup_crossings.toml (now signoff/crossings.toml) holds start-up within 10 mV at the three
crossings outside the locked corners, on the extracted core, in every CI run.

**Fine sweep fast and hot at low supply.** A second run on the schematic after the
servo change (`signoff sim benches/crossings.toml sweep_fine --corner
fast_hot_low`) gave the same 1.08 steps. Every other pair of points converts to
mirror words (mantissa 45, 113 and 113 on both signs), but -0.9 pF gives
mantissa 101 and +0.9 pF gives 102, so the largest negative input reads one
exponent-2 code low (decoded -0.9516 pF against +0.9609 pF). Offset alone would
move both signs alike, and the trim removes it, so this is a gain that depends
on the sign at the largest swing, which points at the OTA output or the
sampling switch near the 1.08 V rail when hot.

After the bias replica was mended (see below) the same run gave mantissa 101 on
both signs, so the asymmetry came from the output common mode, which sat 23 mV
low at this crossing. The error is still 1.08 steps, now on both ±0.9 pF points.
After the trim the points read 0.3% (0.1 pF), 0.5% (0.25 and 0.5 pF) and 1.1%
(0.9 pF) low, which is a compression of the largest output swing (±0.225 V
around 0.62 V on each output, so 0.85 V on the high side against a 1.08 V
supply). The likely cause is the PMOS cascode of the OTA near triode at that
swing, but no run has confirmed it, and the case stays in the pending list.

**Cause confirmed: the PMOS cascodes at full swing.** After the OTA's current
rose (section Settling time constant at the slow corners) the same crossing
read 1.34 steps. A scratch copy of the model bench's amplifier run with fine
points at +-0.2 and +-0.9 pF (schematic) compares the gain of the two pairs at
the sampling edge: the output is 0.89% compressed at ff, 85 C and 1.08 V
against 0.05% at tt, so the loss is in the amplifier and not in the DAC or
the comparator. There the folding sources held 0.171 V and the PMOS cascode
only 0.069 V (2.2 kT/q) at +0.9 pF. The cascode gate comes from a 2.4 um / 1 um
diode, whose Vgs grows faster with temperature than the cascodes', so the hot
corners gave the sources the headroom that the cascodes lacked. Each run below
is the same scratch configuration at seven corners, with only the bias cell
changed; the gain is the ca_core bench ota_gain (`--schematic`).

| Bias change | Compression ff hot 1.08 V / slow_hot / slow_cold (%) | Source / cascode Vds ff hot 1.08 V (V) | Source Vds slow_cold (V) | OTA gain slow_cold / slow_hot (dB) |
|---|---|---|---|---|
| XMPD 2.4 / 1 um (before) | 0.890 / 0.353 / 0.210 | 0.171 / 0.069 | 0.088 | 51.0 / 52.2 |
| XMPD 0.6 / 0.3 um | 1.809 / 0.765 / 0.198 | 0.204 / 0.046 | 0.129 | |
| XMPD 1 / 0.3 um | 0.659 / 0.306 / 0.205 | 0.157 / 0.080 | 0.090 | |
| XMPD 1.5 / 0.3 um | 0.399 / 0.259 / 0.277 | 0.123 / 0.111 | 0.065 | 47.8 / 50.1 |
| XMPD 2 / 0.3 um | 0.363 / 0.287 / 0.370 | 0.101 / 0.133 | 0.050 | 44.2 / 47.6 |
| XMPD 1 / 0.3 um, replica sink 24 um (kept) | 0.493 / 0.249 / 0.231 | 0.156 / 0.090 | 0.090 | 51.2 / 52.0 |

The folding sources need about 4 kT/q in weak inversion, and so does the
cascode at full swing, which is 0.25 V at 85 C against the 0.225 V that 1.08 V
leaves above 0.855 V. So at that crossing the two share too little headroom
whatever the split, and the split trades the hot corners against the cold.

**First fix, XMPD 1.5 / 0.3 um, not kept.** It brought the crossing's fine
sweep to 0.468 steps (`signoff sim benches/crossings.toml sweep_fine`,
schematic), but a whole run of signoff/abbacap.toml on the extracted core then
fitted tau at 30.2 ns (slow_hot) and 30.1 ns (slow_cold) against 29 ns, and
the transfer rows at slow_cold rose to 0.823 (fine) and 0.831 steps (coarse).
With 0.065 V at slow_cold the folding sources leave saturation, so their output
conductance takes part of the pair's signal current before the cascode.

**Second fix, kept.** XMPD of 1 um / 0.3 um keeps the sources where they were
at the cold corners and takes 14 mV from them hot. The replica sink drops
its 17% excess (28 to 24 um), which had lifted the outputs about 10 mV for the
tail's headroom at slow_cold; that headroom was not what limited the coarse
settling (section Range switch at coarse full scale), and the tail keeps
0.25 V there. With both changes the cascodes keep 0.090 V at full swing hot at
1.08 V, against 0.069 V. The outputs now settle a few mV below VCM after start-up (startup
6.4 mV at tt, 4.9 mV at slow_cold, `--schematic`). On the schematic the
crossing's fine sweep read 0.466 steps and slow_cold's 0.577 steps, and the
amplifier run fitted 25.8 ns at slow_hot and 26.6 ns at slow_cold. The case is
now a row of signoff/crossings.toml on the extracted core.

**A run folder shared by two tools.** The first `signoff run
signoff/crossings.toml` stopped at once ("build/signoff/crossings holds files
that signoff did not write"), because `make crossings` wrote its runs under
that folder and the renamed configuration takes the same default. Fix:
`make crossings` writes to build/crossings.

## Datasheet and long records

**Noise floor of the model against amplitude.** `make model` ran the model in
Icarus with the parameters that the model bench fitted at tt in
`signoff sim signoff/abbacap.toml model --corner tt` on commit 8b4835a, with
ota_fc and ca_network extracted and merged and the other blocks as schematics
(OTA gain 550, time constant 20.7 ns, fine Cf 3.662 pF, widest pair's step
4.574 mV, 0.192 mV of noise at sampling, which is 0.384 fF). It took 873 s of
Icarus CPU for 16 points of 10^5 conversions, two at a time, and 454 s of wall
time. The fitted gain was 0.995 for every quantiser, which is the ratio of the
decoder's nominal step to the DAC's smaller one (1.025) times the charge
amplifier's gain against its nominal 0.5 V/pF (0.971).

| Amplitude (pF) | Floating point (fF) | Uniform 10 bits (fF) | Uniform 8 bits (fF) |
|---|---|---|---|
| 0.001 | 0.730 | 0.729 | 4.143 |
| 0.01 | 0.828 | 0.828 | 3.310 |
| 0.25 | 0.801 | 0.800 | 2.671 |
| 0.5 | 1.232 | 0.789 | 2.834 |
| 1.0 | 2.304 | 0.781 | 2.798 |

The floating-point word equals a uniform 10-bit quantiser of the same full
scale up to 0.3 pF and is worse above, 2.9 times at full scale, because its
exponent-1 and exponent-2 steps are 2 and 4 times the uniform step. It never
beats a uniform 10-bit word. Against the uniform 8-bit quantiser (sign and
seven, the same DAC) it is 3.3 to 4.0 times lower from 0.01 to 0.25 pF and 1.21 times
at full scale. Table 1 of "A New Type Capacitive MEMS Accelerometer Digital
Interface Circuit Design" (Acta Electronica Sinica, 2016), section 5, gives the
same ordering with ratios of 1.95, 1.20 and 1.05 at 4, 6 and 8 bits for the
in-band noise of its closed sigma-delta loop. The ratio here is larger because
the 2.34 fF step (0.68 fF rms) outweighs the 0.38 fF of circuit noise, which
makes abbacap's case like the paper's 4-bit one. Below one step the uniform
8-bit floor rises to 4.1 fF, because its mid-rise levels put a code edge at
zero, where the noise toggles the word by a whole 9.4 fF step. The earlier
table of this section came from typed-in parameters and is replaced by this one.

**Stale picture of the core.** `make datasheet` redraws doc/ca_core_layout.png
from build/layout/ca_core.gds, and the committed picture differed from the
current layout, which had changed since the picture was last drawn.

## Conversion control sign-off

The conversion control met its bench, its reset test and its flow on the first
run, so this section records how each of them sees the logic rather than a
failure and its fix.

### Logic bench and reset test

`make logic` (or `signoff sim signoff/abbacap.toml logic --corner tt`) writes 66
conversions and their ideal words from the decoder's `quantise` into the run
folder, then runs two Icarus benches. The logic bench converts them through
`abbacap_model` with noise, offset and settling off and exact DAC steps, so every
word is known. It covers both ranges and both signs, each side of the Vref/2 and
Vref/4 edges and of both mantissa ends, zero, inputs above full scale and 24
seeded inputs, with RANGE changed between 1 ns and 3999 ns before the start of
the conversion that takes it. The reset test asserts RST_N 65 times at the
control with the model's front end, in every clock of the conversion, in both
halves, exactly on and one picosecond beside each edge, and checks the reset
state, every output for X or Z, and the first two words after each release.

| Run | failures | unknown_outputs | Wall time |
|---|---|---|---|
| `signoff sim ... logic --corner tt` | 0 | 0 | 1.6 s |
| the same with tests/faults/exponent_order.patch applied to a copy | 36 | 0 | 1.6 s |

A release exactly on a rising edge races that edge in Icarus, and the conversion
started at that edge in every such case here. The reset test reads the counter
after the release and expects the first VALID 16 edges later instead of 17.

### Flow

`make flow` runs flow/run_flow.py, which takes the stock ORFS flow through
routing in build/flow with CORNERS slow and fast. It then times the routed
database once for each corner with only that corner's Liberty loaded,
propagated clocks, and parasitics from the flow's RCX rules scaled by 1.11
(slow) or 0.89 (fast). The constraints derate every cell and net by 5%, early
and late. The figures below come from `signoff sim signoff/abbacap.toml flow
--corner tt` with NUM_CORES=2, which took 125 s.

| Figure | slow | fast |
|---|---|---|
| Setup slack | 24.474 ns | 24.791 ns |
| Hold slack | 0.421 ns | 0.174 ns |
| Detailed-route violations | 0 | |

Synthesis gave 255 cells (4724 µm²), placed in a 151 µm square die at 41%
utilisation. The worst setup path is RST_N to rst_wide, which has half a period
against the falling edge. The worst hold path is bits[5] to code[5] at fast.

### How the flow sees the clock-gate style ANDs

`cmp` is the inverted clock gated by strobe_window, and yosys maps it to one
sg13g2_nor2b_1. OpenSTA infers a clock gating check only where the gated clock
reaches a register, so it infers none here. The constraints find the gate behind
any port buffers and put two data checks on its pins instead. strobe_window must
arrive before clk falls at the gate (setup, on the falling edge after the launch)
and may change only after clk rises there (hold, on the launching edge). Both use
the propagated clock at the gate's own pin, so the clock tree's skew between the
gate and the strobe_window register is in them, and both count in the worst
slacks above. In the same run the hold check had 0.56 ns of slack at slow and
0.23 ns at fast, and the setup check 124.3 ns and 124.7 ns. The cmp port carries
a generated clock (strobe, clk inverted), and the comparator's decision on comp
is constrained 62.5 ns after that clock rises, which left 60.8 ns of setup slack
at slow.

`exc` (excite_window & excite_late) and `rst_wide` (rst_ca & ~(reset_late &
rst_n)) are left as ordinary data paths. Each term comes from a register on one
clock edge, and the outputs carry a 50 ns output delay against both edges, so
every term must settle within its half period. That is what keeps the two terms
of each AND from switching together.

The checks cover the gate's inputs and the ports. They leave out what lies
beyond the ports: the cmp port has no output delay, so OpenSTA lists it as one
unconstrained endpoint, and neither the pulse width at the comparator nor the
loads of the analog switches are timed, because no port load is set.

## Model bench

The model bench (`signoff sim signoff/abbacap.toml model --corner tt`) fits the
real-number model to block runs at its corner and converts the fine sweep's
first ten conversions with the transistors and with the model. The figures
below come from the clean-clone run of commit bde5c62, with ota_fc and
ca_network extracted and the other blocks as schematics.

| Corner | tau_ns | OTA_GAIN | FEEDBACK_FINE_PF | disagreement_steps |
|---|---|---|---|---|
| tt | 26.3 | 419 | 3.65 | 1 |
| slow_hot | 34.8 | 313 | 3.87 | 1 |
| slow_cold | 33.5 | 287 | 3.86 | 1 |
| fast_cold | 18.7 | 557 | 3.44 | 1 |

The one step at every corner is the 0 pF point, whose sign falls on the
residue's offset. In a scratch converter run at tt the top plates held +1.4 uV
after sampling and the comparator decided negative, so the model's word there
differs by one step (-1/2 against +1/2 of the finest step) whenever its offset
falls on the other side. It cannot differ by more while the offset error stays
under one finest step (1.14 mV).

**Offset from the full-scale mean.** The first fit took OUTPUT_OFFSET_V as the
mean of the amplifier outputs at +0.9 and -0.9 pF (+0.174 mV at tt). A scratch
copy of the converter deck gave +437.73 and -437.06 mV at ±0.9 pF and +0.006 mV
at 0 pF at the sampling instants, so the full-scale mean carries about 0.3 mV of
even-order error. Fix: the amplifier run has a conversion at 0 pF, which gives
the offset, while ±0.9 pF give the slope.

**An amplifier run without a CMFB refresh hid the tail fault.** The first
amplifier deck started from the operating point and never refreshed the CMFB.
With tail_mirror_ratio planted (scratch copy, tt) its outputs sat at a common
mode of 1.09 V, the fine gain fell to 0.072 V/pF and the fitted time constant
read 21.4 ns, so the row held while the fault was in. Fix: a warm-up conversion
in the converter's timing refreshes the CMFB in clocks 7 to 15 before the
measured conversions, as the settle bench does. In the clean-clone run the
fault then read 118 to 224 ns over the four corners.

**Offset of the amplifier run at slow_cold.** At slow_cold the amplifier run,
on the settle bench's fixture, read -0.41 mV at 0 pF where the converter's own
outputs read +0.03 mV. A scratch version that runs the amplifier in the
converter fixture's source network, with the macro's DAC and comparator in
place, read -0.077 mV. That version was not in the clean-clone run and is not
merged. The 0 pF point decides the sign by its offset alone, and the run gave
one step at every corner either way.

**tau_ns misses the plan's 29 ns at the slow corners.** The fitted time constant
is 34.8 ns at slow_hot and 33.5 ns at slow_cold, where the OTA's gm is lowest,
while settling_fine (0.416 and 0.347 mV) and settling_coarse still meet 0.5 mV
there. No sizing attempt has been made yet, so the row stands in the pending
list. Because the row fails without the fault, signoff counts no catch for the
fault entry that names it, and that entry stands in the pending list too.

**Whole CI time.** The clean-clone run of bde5c62 took 64 minutes on 8 cores:
43 minutes for the specification rows and 21 minutes for the four fault
entries, of which the two tail_mirror_ratio entries rerun the settle and the
model benches at four corners. That is twice the plan's 30 minutes. The cost
sits in the whole-converter conversions (48 to 52 s of CPU each with the cores
shared, see Simulation time).

## Settling time constant at the slow corners

**The fit is not the cause.** The model bench fits one exponential from the
point where a tenth of the step is still to go. Refitting the clean-clone run's
amplifier waveforms from 10%, 3%, 1% and 0.3% moved tau by at most 0.9 ns at
any corner (slow_hot 34.0 to 33.4 ns and 34.8 to 34.1 ns for the two signs),
so the response is one exponential after slewing. A scratch copy of the
amplifier run with steps of 0.1, 0.45 and 0.9 pF (extracted, slow_hot) gave
34.9, 34.9 and 34.0 ns, so the time constant is small-signal and not an output
swing limit. The PMOS cascodes keep 0.10 V across them at +0.9 pF there. The
stators settle within 15 ns of the edge.

**Second method disagrees at the slow corners.** The stability bench's fine
loop crosses over at 6.47, 6.22, 7.50 and 8.54 MHz (tt, slow_hot, slow_cold,
fast_cold, same run), which for one dominant pole is 24.6, 25.6, 21.2 and
18.6 ns. That matches the fitted 25.5 to 26.3 ns at tt and 18.0 to 18.7 ns at
fast_cold, but not the 34 ns at slow_hot and 33 ns at slow_cold. Both slow
corners run at 1.08 V. Scratch runs at slow_hot on Magic's extracted netlists
narrowed it down without finding the cause:

| Run | Time constant (ns) |
|---|---|
| closed-loop AC from a source in series with the top stator, stability bench's operating point, CMFB held by PRE | 21.2 (f3dB 7.5 MHz) |
| the same with PRE off and the CMFB level set through Rhold | 22.5 |
| 10 mV step of that source in a transient from the same operating point | 22.1 |
| stator edge with 0.1 pF of imbalance in the same bench, CMFB held / free | 27.1 / 30.5 |
| model bench's amplifier run (0.1 to 0.9 pF) | 34.0 to 35.1 |
| the same with 200 pF on VBN, VBNC, VBP and VBPC | 33.8 to 35.1 |
| the same with default abstol and vntol, and with a 1 ns maximum step | 34.0 to 35.1, 34.3 to 35.4 |

The operating points agree within a few mV (VBN 294.6 mV, VBPC 487 mV, CMFB
285.7 to 286.3 mV, folding nodes 931 mV in both), the sampling switches' top
plates follow the outputs within 5 mV at the edge, and the OTA's differential
input decays with the same 34 ns as the output. The stator edge itself slows the
response: the input common mode jumps by some 150 mV for 5 ns, the tail by
125 mV and the CMFB node by 28 mV. The row is judged on the fitted transient
figure, which is what the model uses. The cause of the difference was found
later, in the benches' sampling switches (section "Sampling switches in the
small-signal benches").

**Three sizing attempts.** The supply current of the OTA is set by the two
folding sources (190 uA each), and power reads 0.757 mW at tt against 0.8 mW,
so the attempts moved current from the cascode branch into the input pair at
the same supply current. Each was run as a scratch copy of the amplifier run on
the schematic (`signoff sim` of a scratch configuration, `--schematic`), where
the unchanged design gives 31.4 to 32.4 ns at slow_hot. The extracted core
reads about 8% slower.

| Attempt | Change | tau at slow_hot, schematic (ns) | Other figures | Kept |
|---|---|---|---|---|
| 1 | tail 56 units (140 uA a side, cascode branch 50 uA), CMFB replica tail 14 units | 28.3 to 28.8 | | no, about 31 ns extracted |
| 2 | tail 64 units (160 uA a side, cascode branch 30 uA), replica 16 units | 27.6 to 29.3 | | no, the pair leaves weak inversion |
| 3 | attempt 1 with the input pair doubled to 400 um a side, replica pair doubled | 26.3 to 26.7 (slow_cold 25.6 to 28.4) | ca_core sign-off passed with the redrawn pair and tail; settling_coarse 0.644 mV at slow_cold against 0.116 mV unchanged, start-up 4.24 mV | no, settling_coarse fails |

In attempt 3 the coarse -FS step slews with 50 uA in each sink, where it had
80 uA, and its recovery dips to -104 mV at 75 ns and crosses back late, so the
250 ns reading fails. The unchanged design shows the same dip (-85 mV at
100 ns) with more sink current. A tail larger than the folding sources
starves the cascode branch during slewing, and more folding current costs power
that the 0.8 mW row does not leave. With the current budget fixed, the input
pair's gm at the slow corners cannot reach the plan's 29 ns without failing
settling_coarse, so model_settling_tau stood as unmet with its best figure
(34.8 ns at slow_hot, extracted) and the tail fault's model entry stayed open
with it. Both conclusions were wrong, as the fourth attempt showed.

**Fourth attempt: current from the replica.** The CMFB replica in the bias
cell copied half an OTA side at 19 : 11 : 8 units and drew 95 uA, a quarter of
the OTA's own current. A quarter side copies the same ratios with fewer units,
so the current it frees can go to the OTA. The new OTA has 44 folding-source
units (220 uA a side), 56 tail units (140 uA a side) and the input pair of
attempt 3 (400 um a side), so the cascode branch keeps its 80 uA. The sink
current is 44 - 28 = 16 units, and the quarter replica copies 11 : 7 : 4 units
with a quarter of an input device, 55 uA in all. The amplifier run (scratch
configuration, schematic, slow_hot) gave 25.1 ns where the unchanged design
gave 32.2 ns in the same run, and power read 0.781 mW at tt
(`signoff sim signoff/abbacap.toml power --schematic`).

| Attempt | Change | tau at slow_hot, schematic (ns) | Other figures | Kept |
|---|---|---|---|---|
| 4 | pair 400 um, tail 56 units, folding sources 44 units, replica a quarter side at 11 : 7 : 4 | 25.1 | power 0.781 mW; settling_coarse 0.580 mV at slow_cold (schematic), mended by the range switch below | yes |

The coarse settling at slow_cold failed again, with the cascode branch at its
full 80 uA, so the slewing story of attempt 3 was not the cause. The next
section has the cause and its fix. With both changes a whole run of
signoff/abbacap.toml on the extracted core fitted tau at 20.4 ns (tt),
27.3 ns (slow_hot) and 27.7 ns (slow_cold), and every other specification
row was met. At fast_cold the model bench stopped in its DAC run (section
Range switch at coarse full scale, last part); after that fix
`signoff sim signoff/abbacap.toml model --corner fast_cold` fitted 14.6 ns.
noise_fine fell to 0.395 fF at tt and 0.443 fF at slow_hot, and
settling_fine at slow_hot to 0.064 mV from 0.417 mV.

After the bias change of the section Crossings, the clean-clone CI of b65401b
fitted 20.7 ns (tt), 27.9 ns (slow_hot), 27.7 ns (slow_cold) and 14.6 ns
(fast_cold), so model_settling_tau is met at every corner and left the pending
list. With the tail_mirror_ratio patch the same run fitted 112.7, 134.3, 172.4
and 93.2 ns, so the fault's model entry now counts as caught.

## Range switch at coarse full scale

**The coarse -FS step settles through the range switch.** A scratch copy of
the settling bench that saves the amplifier's nodes (coarse, minus sign,
slow_cold, schematic with attempt 4) shows the input common mode falling from
0.624 V to 0.529 V at the stator edge, as the plan's 0.9 V x dC / (C_in + Cf)
gives. The top plate of the range capacitor, RP, then lags PM by 3.6 mV at
250 ns and by 1.3 mV at 300 ns: the range switch (8 um NMOS, 16 um PMOS) sits
in its slow_cold dead zone at 0.53 V and charges 10.8 pF slowly. The output
dips to -98 mV at 75 ns and reads +0.58 mV at 250 ns. The unchanged design
shows the same slow tail (+0.94 mV at 300 ns), and it passed only because its
recovery crossed zero near 250 ns. The same tail may also be behind the
0.525 mV that the section Crossings put down to the tail's Vds when the replica
sink was trimmed; that case was not run again.

| Run (settle, coarse, slow_cold) | Range switch | Dip (mV) | Error at 250 ns (mV) |
|---|---|---|---|
| unchanged design, schematic | 8 / 16 um | -85 at 100 ns | 0.116 (crossing zero) |
| attempt 4, schematic | 8 / 16 um | -98 at 75 ns | 0.580 |
| attempt 4, schematic | 32 / 64 um | -15 at 75 ns | 0.001 |
| attempt 4, extracted (`signoff sim signoff/abbacap.toml settle --corner slow_cold`) | 32 / 64 um | | 0.019 |

Fix: the range switches are four times wider (32 um NMOS, 64 um PMOS). By
estimate their junctions add about 0.1 pF to each input node, against 21 pF.
The redrawn core passed `signoff run signoff/ca_core.toml`.

**Leakage at the hot fast crossing.** In the fine range the off range switch
holds the output swing across it, as the reset switch does, and at ff, 85 C and
1.08 V its leakage drains the charge on Cf. The settling bench there
(`signoff sim benches/crossings.toml settle --corner fast_hot_low`, schematic)
read 0.333 mV of fine error, where the unchanged
design had read 0.057 mV. The difference between the early and the late
reading is a slow decay of 0.23 mV a microsecond at 514 mV, about 1.6 nS from
output to input. With the old 8 / 16 um range switch in the same scratch run it
read 0.142 mV, so the wider switch accounts for most of the rise and the OTA
change for the rest. Over the 875 ns to the sampling edge the decay is 0.04
steps at full scale, so the converter hardly sees it. The row's limit is still
met at that crossing.

**A bench without the board's decoupling.** The model bench's DAC run stopped
at fast_cold after the bias change ("Timestep too small" at 1.0003 us, trouble
with node vdd) where the same deck with the old replica ran. The deck fed VDD
through 0.5 ohm with no capacitor, unlike the converter fixture and the
comparator run, which have the board's 10 nF. Fix: the DAC run has the 10 nF
too, and it ran with both replicas in a scratch copy.

The next whole run stopped the same deck again, at 3.0003 us at tt with the
tail fault, so the fault's model entry saw an error and no failure. A scratch
copy that moved the code and select edges 20 ns before the sampling switch's
turn-on stopped at 4.0003 us on the clean tt netlists, so the turn-on alone is
the hard point. The deck had Newton's abstol and vntol loosened to 1e-9 and
1e-4, which the DAC bench of the specification does not. With those at their
defaults the deck ran at all four corners, with and without the fault, and
the pair steps moved by at most 0.16 uV (4574.47, 2287.82 and 1143.90 uV at
tt against 4574.50, 2287.75 and 1143.89 uV). Fix: default abstol and vntol.

## Merged extracted netlists

Magic writes every finger of a drawn transistor as its own instance, and the
PSP model costs the same for each. `make extract` therefore passes Magic's
netlists in `build/extracted/` through layout/merge_fingers.py, which writes
`build/merged/`, and every configuration simulates the merged netlists
(`extracted = "$merged"` in each drawn cell's entry). You can simulate Magic's
own netlists instead with `-D merged=` on any `signoff sim` or `signoff run`.

The script merges instances of the kit's MOS subcircuits that share the model,
gate, bulk, the same pair of drain and source nets in either order, w, l and
every other parameter. The merged instance takes m equal to the number of
fingers, and its ad, as, pd and ps are the means over the fingers, so that m
times each equals the sum. A finger whose drain and source are the other way
round brings its areas with it, swapped. Fingers whose as is zero, for which the
kit computes all four values itself, are never merged with fingers that give
them. Dummies with all four terminals on one net are dropped, and so are MIM
units and resistors with every terminal on one net (the dummy rings of the
arrays and the ladder's end segments), because each kit MIM adds a node of its
own through a 55 mOhm series resistor. Capacitors, live MIM units and every
other line pass through unchanged.

The merge is exact in the typical models because the kit hands m to the PSP
model as mult, which scales the junctions as well as the channel. With
mismatch, delvto and factuo are drawn once for the merged instance with a
spread divided by the square root of m w l, which is the spread of the mean of
m fingers. The width and length draws (4 nm and 2 nm) are shared by the merged
fingers instead of averaged, which is small against delvto. MIM units are not
merged, although several are parallel, because the kit scales each unit's
capacitance mismatch by its own area and one instance with m would share a
single draw.

| Cell | Transistors before | Shorted transistor dummies | Transistors after | Other shorted dummies | Capacitors kept | Other elements kept |
|---|---|---|---|---|---|---|
| ota_fc | 342 | 22 | 11 | 0 | 56 | 0 |
| ca_network | 180 | 0 | 62 | 26 | 529 | 34 |
| cdac | 180 | 0 | 153 | 104 | 1914 | 256 |
| boot_switch | 12 | 0 | 11 | 0 | 52 | 1 |
| comparator | 82 | 2 | 53 | 2 | 378 | 23 |
| ref_ladder | 34 | 0 | 4 | 2 | 94 | 19 |

The table is `make extract` of the SAR core's drawing. Every transistor count
after the merge equals the schematic's own. The comparator's and the ladder's
resistors are drawn in series segments, which LVS merges and the simulation
keeps apart.

### Sign-off

`signoff run signoff/ca_core.toml -j 2` gave SIGNOFF PASS with the merged
netlists, in 16 s of wall time. pex read them as the project's own extraction
with 1212 fF (ota_fc) and 3199 fF (ca_network) of wiring, the same as Magic's,
and LVS matched 11 and 96 devices. The feedback_unit_missing fault was caught by
lvs:ca_network.

### Runs side by side

Each pair below was run at the same time on the extracted layout, one thread
each, on this machine while other simulations were running.

| Run | Netlist | Result | CPU |
|---|---|---|---|
| `signoff sim signoff/abbacap.toml sweep_fine --corner tt` | merged | transfer_error_steps 0.502, function_errors 0 | 19.40 s a conversion, 356.1 s of analysis |
| same, `-D merged=` | Magic's | transfer_error_steps 0.502, function_errors 0 | 31.98 s a conversion, 587.1 s of analysis |
| `signoff sim signoff/abbacap.toml settle --corner slow_cold` | merged | error_fine_mv 0.34671, error_coarse_mv 0.27983 | 139.5 s |
| same, `-D merged=` | Magic's | error_fine_mv 0.34660, error_coarse_mv 0.27997 | 278.7 s |

The nine words of the fine sweep and their decoded and trimmed values are the
same in both runs. The fine conversion is 1.65 times faster and the settle
bench twice as fast.

The small configuration's rows (`signoff run signoff/ca_core.toml --only
pex,spec`, with and without `-D merged=`) gave the same feedback ratios at
every corner. The OTA's DC gain read higher on the merged netlist.

| Corner | ota_dc_gain merged (dB) | ota_dc_gain Magic's (dB) |
|---|---|---|
| tt | 52.622 | 52.450 |
| slow_hot | 50.038 | 49.916 |
| slow_cold | 49.352 | 49.155 |
| fast_cold | 55.110 | 54.922 |

**Gain difference from rshunt, not from the merge.** With every port held at
the same voltages, the merged and unmerged ota_fc carried the same currents to
within a few fA (scratch ngspice deck at tt). The difference comes from the
bench's `rshunt=1e12`, which ngspice adds from every node to ground, including
the internal nodes of each PSP instance. The OTA bench holds 127 equations with
the merged netlist and 928 with Magic's, and the 801 extra nodes at about 0.6 V
draw some 500 pA. The bench feeds the inputs through 1 Gohm, so at a fixed CMFB
level of 0.2837 V the output common mode moved by 11 mV and the gain read
52.532 dB merged against 52.580 dB unmerged. A scratch copy of the same deck
with `rshunt=1e16` gave 52.5263 dB and 52.5264 dB, with the outputs 0.6 uV
apart. The bench's bisection takes up most of the shift in the CMFB level, but
stops anywhere within its 1 mV window, and what remains gives the table's
spread. No row changes its verdict.

## Sampling switches in the small-signal benches

**The stability and noise benches measured the loop with the DAC half
disconnected.** A transient kick of 10 fF onto PM, 475 ns after the stator edge
of a settled conversion (scratch copy of the model bench's amplifier run,
Magic's extracted netlists), settled with 35.0 ns at slow_hot and 25.9 ns at
tt, the same time constants as the full-scale step. So the slow settling at
slow_hot is small-signal and belongs to the loop in its tracking state. The
stability bench's operating point had each sampling switch's gate at 1.03 V
(slow_hot) and 1.15 V (tt), because an operating point cannot charge a boot
capacitor and the .nodeset on the gates did not hold. With the outputs at
0.62 V that is 0.41 V of gate drive at slow_hot, where the transient's
bootstrapped gate sits 0.97 V above the input. The switches' resistance then
hid most of the DAC from the loop. Fix: in the stability bench each gate is
held 0.9 VDD above its boot capacitor's lower plate by a source that follows
it in AC, as in tracking, and the noise bench does the same while SMP is high.

| Run (`signoff sim signoff/abbacap.toml BENCH --corner CORNER`, merged extracted netlists unless named) | Gate held | Fine crossover (MHz) | Time constant from it (ns) | Margins reset / fine / coarse / common mode (deg) |
|---|---|---|---|---|
| stability, slow_hot, clean-clone run of bde5c62, Magic's netlists | no | 6.22 | 25.6 | 81.0 / 94.2 / 85.0 / 87.5 |
| stability, slow_hot | yes | 4.73 | 33.6 | 76.6 / 94.3 / 86.1 / 95.3 |
| stability, slow_cold, clean-clone run of bde5c62, Magic's netlists | no | 7.50 | 21.2 | 79.1 / 95.5 / 81.9 / 75.7 |
| stability, slow_cold | yes | 5.73 | 27.8 | 80.7 / 99.1 / 84.5 / 84.1 |

The crossover at slow_hot now gives the 34 to 35 ns that the model bench fits.
Every margin still meets its row. With the held gates the noise bench
(`signoff sim signoff/abbacap.toml noise`, merged netlists) read 138.3 uV of
OTA output noise at slow_hot where it had read 149 uV, and an input-referred
0.5048 fF where it had read 0.519 fF, still over 0.5 fF. At tt it read
0.4351 fF against 0.439 fF. In the reset run the gates are released through a
1 Tohm resistor, because forcing them to the lower plate left that operating
point without a solution on the merged netlists.

This also explains the settling time constant at the slow corners. The plan
sized gm1 for settling with the DAC as part of the load, and the loop-gain runs
that seemed to show margin for it were taken with the DAC partly cut off. With
the load in place, the fine loop at slow_hot has 4.7 MHz of crossover for the
plan's 29 ns, which needs 5.5 MHz. More gm at the same current was tried
(section above), and less load would raise noise_fine, which already misses at
slow_hot.

## Whole CI time after the merge

.ci/run on a clean clone of d72180f, with an empty HOME on 8 cores, took
2116 s (35 minutes) and passed with SIGNOFF OPEN on abbacap.toml and SIGNOFF
PASS on ca_core.toml and startup_crossings.toml. The specification rows took
1182 s and the four fault entries 775 s, against 2594 s and 1248 s in the run
of bde5c62 before the fingers were merged. A fine conversion in the sweeps took
17.3 to 20.1 s of CPU with the cores shared, against 45 to 52 s. The plan's
30 minutes was still missed.

The run of ff43bb9, after the comparator's cascode bias and the model bench's
log fix, took 1612 s (27 minutes): 1010 s of specification rows and 488 s of
faults, with SIGNOFF OPEN on abbacap.toml (model_settling_tau and the tail
fault's model entry open) and SIGNOFF PASS on the other two. That meets the
plan's 30 minutes. No run was made on 2 cores.

The run of b65401b, after the OTA, range switch and bias changes and with the
fine sweep at the hot fast crossing added in signoff/crossings.toml, took
1585 s (26 minutes) on a clean clone with an empty HOME on 8 cores: 859 s of
specification rows and 458 s of faults in signoff/abbacap.toml, and 243 s in
signoff/crossings.toml. All three configurations gave SIGNOFF PASS. A fine
conversion took 15.0 s of CPU at tt in it, where the run of ff43bb9 on another
machine had taken 21.3 s, so the machines differ and the two figures do not
compare. No run was made on 2 cores.

## Preamplifier gain at slow_hot

**The preamplifier pair ran at 74 mV of Vds at slow_hot.** The noise bench put
the preamplifier term at 86.7 uV at slow_hot against 49 uV at tt, because the
preamplifier's gain fell from 7.3 to 3.7. Its operating point (scratch copy of
the noise bench that prints the preamplifier's nodes, schematic) showed why:
VCAS sat 0.21 V below VDD at 0.872 V, the cascodes' source node at 0.325 V and
the tail at 0.251 V, so the pair was in triode. At tt the pair had 0.18 V. The
36 kOhm cascode bias resistor was sized for VCAS near 1.0 V at 1.2 V, which
leaves too little at 1.08 V with the slow corner's higher cascode Vgs. Smaller
load resistors (attempts with 20 and 18 kOhm) lowered the gain at slow_hot
further (3.53 and 3.36), which ruled out the load side. Fix: XRCAS of 21 kOhm
(l 40 um), which keeps VCAS 0.12 V below VDD.

| XRCAS length | Preamplifier gain slow_hot / tt / fast_cold / slow_cold | Pair Vds at slow_hot (mV) | noise_fine slow_hot / tt (fF) |
|---|---|---|---|
| 70 um (before) | 3.74 / 7.27 / | 74 | 0.5048 / 0.4351 |
| 58 um | 4.91 / 7.30 / 8.27 / | 95 | |
| 50 um | 5.59 / 7.31 / 8.29 / | 111 | 0.4889 / 0.4351 |
| 40 um (kept) | 6.19 / 7.32 / 8.31 / 9.15 | 140 (slow_cold 145) | 0.4866 / 0.4351 |

The gains come from scratch copies of the noise bench and the noise figures
from `signoff sim signoff/abbacap.toml noise --corner CORNER` in a scratch
worktree, merged extracted netlists. At fast_cold the cascodes keep 0.27 V
across them with the new VCAS. This is the fourth recorded attempt on
noise_fine, and the first that meets it at slow_hot.
`make crossings` was not run again after this change, so the crossing figures
in the section Crossings are the old comparator's.

**A figure's line split by ngspice's notes.** The first whole run after the
comparator change failed the model bench at slow_cold with "no figure
noise_ota_output_v": its noise log read `noise_`, then three gmin-stepping
notes, then `ota_output_v = 0.000125079`. The bench wrote ngspice's standard
output and error to one file, and the buffered output was flushed around the
unbuffered notes. Fix: the model bench writes the notes to a log of their own
and still scans both for errors.

**An out_of_reach list that signoff read as files.** The settling row was given
`out_of_reach` with three sentences describing the attempts, and the whole run
of d72180f reported it as an error ("there is no file tail 56 units ..."),
because signoff expects the attempts' record files there. Fix: the list was
dropped, and the row stands in signoff/pending with the attempts in these notes.

## Sleep control

EN reaches the control through two flops, and PD is a register behind them, so
EN acts on the third rising edge after it changes. While PD is high the control
parks the front end exactly as RST_N does (rst_ca and rst_wide high, rng and exc
low, no sampling or strobe, the DAC at SEL_REF with bh and bl at zero, PRE high)
and keeps CODE. A wake waits WAKE_CLOCKS = 4 clocks with PD low before the first
reset, runs a warm-up conversion without VALID and then the first real one. A
fall of EN is served on the next delivering edge that it reaches in time, and PD
rises on that edge together with VALID.

RST_N sets PD from the EN pin without a clock. A latch holds EN while RST_N is
low, and the PD register stores its difference from that level, because a
register whose reset level follows a pin needs an asynchronous set and reset
(the library has these only in its scan flop). With EN high at the release the
control starts converting on the first edge, exactly as before the sleep mode.

### EN timing

The logic bench measures every edge count below and fails on any other. Edges
are rising clock edges counted from the EN change, the first edge after it being
edge 1. The figures come from `signoff sim signoff/abbacap.toml logic --out
build/runs/control/logic` (model around the RTL in Icarus).

| Event | Edge |
|---|---|
| EN rises, PD falls | 3 |
| EN rises, first reset opens and PRE falls | 9 |
| EN rises, first VALID | 39 (W + 32 clocks after PD falls) |
| EN falls in clock k = 0 to 13, last word with VALID and PD rising | 16 - k |
| EN falls in clock 14 or 15, last word (of the next conversion) and PD rising | 32 - k |
| Delivering edge to PD rising | 0 (the same edge) |
| RST_N released with EN high, first VALID | 17 (16 after the first edge, as before) |

An EN pulse that stays high for 2 to 36 clocks gives exactly one word, and one of
37 clocks gives two, because its fall misses the first delivering edge.

### Logic bench and reset test with EN

After the 66 free-running conversions, the logic bench drops EN in both halves of
each of the 16 clocks of a conversion, with the next input already set, so that
both the edge and the value of the last word are checked. Each sleep is followed
by a wake with EN held high. It then raises EN for 2 to 37 clocks (falls in the
bias wait, in every clock of the warm-up and in the first conversion), gives
twelve two-clock pulses in both ranges, and asserts RST_N while asleep with EN low,
while converting with EN low (both with the clock stopped), and while asleep with
EN high (with and without a clock). The reset test sets EN low at every fourth of
its 64 assertions and wakes the macro before asserting again in the chosen clock,
then asserts twice while asleep. It checks PD against the pin while RST_N is low
and counts PD among the unknown outputs.

| Run | failures | unknown_outputs |
|---|---|---|
| `signoff sim signoff/abbacap.toml logic --out build/runs/control/logic` | 0 | 0 |
| the same bench on a copy with tests/faults/sleep_mid_conversion.patch | 1903 | 0 |

### Flow with EN and PD

EN gets the same input delay as RST_N and RANGE, and PD the same output delay as
the other controls. The EN latch is left untimed, because it is open only while
every register is held in reset and EN must be steady around the release.
OpenSTA therefore lists its gate as unclocked and its D pin as unconstrained.

| Figure | slow | fast |
|---|---|---|
| Setup slack | 24.418 ns | 24.765 ns |
| Hold slack | 0.293 ns | 0.124 ns |
| Leakage (report_power, routed layout) | 0.307 µW | 0.156 µW |
| Detailed-route violations | 0 | |

These come from `signoff sim signoff/abbacap.toml flow --out
build/runs/control/flow` (323 s on 8 cores). The leakage is the Liberty leakage
of the placed cells at each library's own corner (slow 1.08 V and 125 C, fast
1.32 V and -40 C). The kit has no standard-cell library at 85 C, so the sleep
figure at fast devices and 85 C must take the control's leakage from one of
these two.

**Decap cells leaked most of the sleep budget.** The first run
(`python3 flow/run_flow.py` with SIGNOFF_DIR=build/runs/control/flow_direct)
filled the core with 594 decap_8 and 92 decap_4 cells, and the control leaked
2.04 µW at fast and 0.43 µW at slow, 1.88 µW of the former in the decaps alone
(2.9 nW each at fast). Fix: flow/config.mk fills with fill_1 and fill_2 only. The
timing figures did not change.

### Sleep circuits

PD reaches the bias and the ladder through the control's sg13g2_buf_2, and each
block inverts it once for its PMOS switches. Under PD the bias opens the IBIAS
pin from its input diode with a transmission gate and pulls VBCMP to VSS, so the
host's 10 µA finds no path into the macro; every other NMOS gate line goes to
VSS and every PMOS gate line to VDD through minimum devices. The ladder's sleep
switches sit at both ends, and the DAC's widest pair is now T8 and T0 on the
ladder side of them, so the switches scale all three pairs alike.

| Device | Size | Why |
|---|---|---|
| XPINN, XPINP (pin gate) | 8 µm and 16 µm, L 0.13 µm | 38 mV more on the pin at slow_cold, where both are near threshold |
| XTCMP (VBCMP tie) | 0.3 µm / 0.5 µm | long, so its leakage stays off the 10 µA reference hot |
| XSWP (REFP end) | 160 µm, L 0.13 µm | 20 Ω at tt, 24 Ω at slow_cold |
| XSWN (REFN end) | 64 µm, L 0.13 µm | 20 Ω at tt, 45 Ω at slow_cold |

The sleep bench averages every pin's power 5 µs after a reset into sleep, with
IBIAS off and then with 10 µA, and fails unless PD and every bias line sit within
20 mV of their ties in both windows. The wake bench gives two EN pulses of two
clocks (+0.5 pF, then -0.1 pF), then holds EN high so that both points convert
free-running, and compares the words.

| Corner | sleep_power_uw | tie_error_mv | wake_error_steps | wake_energy_nj | power_1ks_uw |
|---|---|---|---|---|---|
| tt | 0.091 | 0.61 | 0 | 6.75 | 6.84 |
| slow_hot | 0.174 | 1.68 | 0 | 5.71 | 5.89 |
| slow_cold | 0.0034 | 0.04 | 0 | 5.33 | 5.33 |
| fast_cold | 0.044 | 0.09 | 0 | 8.01 | 8.05 |
| fast_hot_low (crossing) | | | 0 | 6.55 | 7.74 |
| fast_hot_high, ff, 85 C, 1.32 V | 1.46 | 1.44 | | | |

The four locked corners come from `signoff sim signoff/abbacap.toml sleep wake
--corner CORNER`, the crossing from `signoff sim signoff/crossings.toml wake
--corner fast_hot_low`, and the last row from `make leakage` (`signoff sim
benches/crossings.toml sleep --corner fast_hot_high`, which writes
doc/sleep_leakage.toml). All ran with ota_fc and ca_network extracted and merged,
except the last, which ran every block from its schematic; extraction adds
capacitance, which does not leak. Every wake took its first word 38 clocks after
the first edge that saw EN high, with PD falling 2 clocks after that edge and
rising within 0.6 ns of the edge that delivered the word. At fast_hot_high the
supply pin carries 1.16 µW and EXH 0.19 µW of the 1.46 µW.

The control's own leakage is not in these figures, because the bench runs the
control as RTL. The flow gives 0.307 µW at slow (125 C) and 0.156 µW at fast
(-40 C) from the routed cells (see "Flow with EN and PD"); the kit has no
standard-cell library at 85 C, so the sum at fast devices, 85 C and 1.32 V is
not known; it has 0.54 µW under the 2 µW budget.

**The sleep tie fault** (tests/faults/sleep_tie_missing.patch) leaves the
input diode on the pin and VBCMP untied. With it the sleep bench at tt read
57.8 µW with 10 µA into IBIAS and 0.95 µW without, and a tie error of 652 mV,
so the run is void and the row sleep_power has no value at any corner
(`signoff sim signoff/abbacap.toml sleep --corner tt` on a patched copy).

## Model fit, make targets and CI time

**The time constant's row reran the converter.** model_settling_tau took its
figure from the model bench, so the tail_mirror_ratio_model fault reran the
block runs and the ten-conversion transistor run at four corners. Fix: the
model_fit bench (`python3 -m benches.model.bench fit`) runs the amplifier run
alone and prints tau_ns, and the row and its fault moved to it. The model bench
keeps its own amplifier run and still prints tau_ns beside disagreement_steps.

| Run at tt | tau_ns | Wall (s) | CPU (s) |
|---|---|---|---|
| model bench, whole | 20.693 | 435 | 436 |
| model bench, its five block runs | | | 134 (ota_gain 1.0, comparator 14.0, dac_steps 26.7, amplifier 63.2, noise 29.0) |
| model_fit | 20.694 | 92 | 93 (amplifier 84.4) |
| model_fit with tail_mirror_ratio.patch | 112.7 | 104 | 105 |

The runs were `signoff sim signoff/abbacap.toml BENCH --corner tt` on commit
8b4835a with ota_fc and ca_network extracted and merged, the patched one in a
copy of the tree. Other simulations shared the machine, which is why the same
amplifier run took 63 s in one run and 84 s in the other. The bias cell gained
its PD port between the two runs, and tau_ns moved by 0.001 ns.

**A caption that named another machine's folder.** model/records.py named the
run folder as given, so the noise-floor caption and the datasheet's two
paragraphs made from a clean clone held that clone's absolute path. Fix: the
caption names the run by the command that made it (`--run-name`, RUN_NAME for
`make model`) and a parameter file outside the project by its file name. A
curve kept with `--reuse` gets its caption written again, because it otherwise
kept the caption of the run that first made it.

**make model stopped after its records on a fresh machine.** matplotlib is
imported only to draw the plot, after 5 minutes of Icarus. Fix: every make
target that runs Python first installs numpy, matplotlib and pytest where any
is missing. In an empty virtual environment `make packages` installed all
three in 26 s, and a second call installed nothing. `make model` then took
454 s of wall time and 880 s of CPU (873 s of Icarus).

**CI time with sleep and wake.** The clean-clone run of .ci/run on 04486e5
took 30.5 minutes of wall time and 150 CPU-minutes on 8 cores: specification
rows 928 s, faults 579 s (six, sleep_tie_missing among them), crossings 294 s.
The wake bench takes 2.3 minutes of CPU a corner and the sleep bench 15 s; the
model_fit bench took the tail fault's four corners from the whole model bench
to the amplifier run alone.

## Layout of the SAR core

The DAC, the two sampling switches, the comparator and the reference ladder are
drawn by layout/cdac.py, layout/boot_switch.py, layout/comparator.py and
layout/ref_ladder.py with the kit's PCells, one at a time, and share only the
helpers of layout/drawing.py (a PCell placed, a straight wire, a via stack, a
label) with layout/ca_core.py. `make layout` draws all six leaf cells, and
`make extract` extracts them one configuration at a time under a lock and
merges their fingers. signoff/sar_core.toml judges DRC, LVS and one row on each
cell alone.

### Capacitor DAC

| Item | Choice |
|---|---|
| Size | 321.0 x 164.3 um, 52,750 um2 |
| Arrays | Per side 16 columns by 8 rows of 3.6 um cap_cmim units on a 7.6 um pitch inside a ring of dummy units, the N array the mirror image of the P array about the cell's axis |
| Common centroid | Bit 6 on the checkerboard, every other bit in pairs point-symmetric about the array's centre, nearest the centre first; bit 0 and the terminating unit the two diagonal neighbours at the centre |
| Top plates | One TopMetal1 strip down each column over its own units, joined by a TopMetal1 bar between the last live row and the top dummy row |
| Bottom plates | A short Metal5 stub from each unit's plate into the gap beside its column, then a Metal4 lane a bit in that gap. The lanes never run under TopMetal1 and start at each bit's topmost unit, so none reaches under the bar |
| Dummies | Both plates on VSS, joined in a Metal5 ring |
| Switches | Under each array a PMOS row and an NMOS row of switches in bit order, 6 at the outer edge, the N side mirrored |
| Decoders | One row below both banks in bit order (6, 5, 4, 3, selectors, 2, 1, 0), because each decoder serves both sides. The selectors sit in the middle of that row on the axis, not between the banks |

The layout script reads the device names, nets, widths and finger counts from
analog/cdac.spice and stops when the drawn transistors differ from it, so the
two cannot drift apart. The estimated top-plate wire loads (30 fF a side) left
the schematic, because the extraction now gives them.

Extracted top plate, `signoff extract signoff/sar_core.toml -D merged= cdac`,
the same on both sides:

| To | Capacitance |
|---|---|
| VSS | 41.0 fF |
| VCM | 0.64 fF |
| Its own bottom plates (wiring) | 71.9 fF, 0.56 fF a unit (bit 6 35.85, bit 5 17.58, bit 4 9.53, bit 3 4.59, bit 2 2.35, bit 1 1.33, bit 0 0.69 fF) |

The wiring to the bottom plates adds almost the same share to every unit, so it
scales the weights and costs little linearity. The dac_dnl bench
(`signoff sim signoff/sar_core.toml dac_dnl --corner C`, extracted) gave:

| Corner | dnl_lsb | P side | N side |
|---|---|---|---|
| tt | 0.0770 | 0.0768 | 0.0770 |
| slow_hot | 0.0703 | 0.0703 | 0.0702 |
| slow_cold | 0.0904 | 0.0904 | 0.0778 |
| fast_cold | 0.0852 | 0.0852 | 0.0846 |

The worst bit at tt is bit 5, 0.36 mV light against the sum of the lower bits
and the terminating unit (weights 295.30, 147.57, 73.951, 36.937, 18.481,
9.2742 and 4.6422 mV). With `--schematic` the weights are binary and the figure
is 0.0008 LSB. Worked by hand from the extracted wiring capacitances, bit 5
comes to 0.075 LSB against 0.077 simulated. The bench reads each side's step
with reltol 1e-5, because the figure is a difference of steps some 60 times
larger than its limit.

Failures while drawing:

| Failure | Cause | Fix |
|---|---|---|
| The script's own device check stopped | The schematic still held the two cparasitic wire loads | Removed from analog/cdac_gen.py |
| DRC M4.b and M5.b, 68 each | Every lane changed from Metal4 to Metal5 at one height, so via pads of lanes 0.5 um apart came 0.19 um apart (rule 0.21 um) | Every other lane changes layer 0.7 um lower |
| DRC M4.d, 5 places | Port tracks with one stub (REFP, REFN, T6, T5, T2) were a via pad alone, 0.096 um2 against 0.144 um2 | Every track at least 1 um long |
| LVS short between T5 and Z | The first fix lengthened tracks after they were packed, so T5 ran into the Z track on its row | The minimum length is applied before packing |

### Reference ladder

| Item | Choice |
|---|---|
| Size | 189.1 x 57.9 um, 10,942 um2 |
| Segments | Ten rppd of 10 x 42.08 um at an 11 um pitch, dummy, R8 to R1, dummy, joined alternately at their heads on Metal1 |
| Symmetry | VCM at the row's exact centre, so (T6, T2) and (T5, T3) are mirror pairs about it and a linear gradient leaves the ratios unchanged |
| Taps | Each on its own Metal3 track, T8, T6, VCM, T2 and T0 by the top edge, T5 and T3 by the bottom edge; no metal crosses a live segment |
| Dummies | Both heads on VSS; LVS drops them |
| Sleep switches | The PMOS (REFP to T8) at the left end, the NMOS (T0 to REFN) at the right end, the PD inverter under the NMOS |
| VCM capacitor | The 50 x 50 um cap_cmim beside the row |

The segments were chosen from mismatch runs of the ladder_ratio bench on the
schematic (`signoff sim signoff/sar_core.toml ladder_ratio --schematic
--samples 30`, tt), not from the plan's estimate of about 200 um2:

| Segment | Area | 3 sigma of 30 samples |
|---|---|---|
| 2 x 8.24 um (before) | 16.5 um2 | -0.82% |
| 6 x 25.2 um | 151 um2 | -0.243% |
| 8 x 33.6 um | 269 um2 | 0.178% |
| 10 x 42.08 um (kept) | 421 um2 | 0.141% |
| 12 x 50.3 um | 604 um2 | 0.117% |

8 um passes by 11%, while a sigma from 30 samples carries about 13% of its own
error, so 10 um was kept. As a second method, the kit's sheet-resistance
mismatch of 1.5% over the square root of the area gives 0.073% a segment at
421 um2, and the quarter pair's spread of 0.0426% implies 0.070%. Each segment
is 1099.8 ohm by an operating point on the kit's model, as before, so the
ladder's 8.8 kOhm and its power are unchanged. On the extracted ladder the row
reads -0.1335% at tt (3 sigma of 30 samples), with the quarter pair dominating
(sigma 0.0426% against 0.0226% for the half pair).

| Failure | Cause | Fix |
|---|---|---|
| DRC M2.d, 12 places | The inner pads of a via stack from layout/drawing.py are 0.31 um squares, 0.096 um2 against 0.144 um2 | ref_ladder.py draws its stacks with longer inner pads |

### Comparator

| Item | Choice |
|---|---|
| Size | 72.9 x 200.3 um, 14,605 um2 |
| Rows, bottom up | NMOS switches, PMOS switches (the connecting and gate-hold switches mirrored at the row ends, the SMP delay chain and its NOR in the middle), the preamplifier pair, the cascodes with the tail and its bias, the latch NMOS and PMOS, the resistors, the band-limiting capacitor |
| Preamplifier pair | Dummy, XIN1, XIN2, XIN2, XIN1, dummy (ABBA), each device two pieces of ng=2 |
| Loads | Each 88 um load as four 22 um segments, interleaved A B B A A B B A between dummies; the cascode bias resistor split in two halves at the row's ends |
| Latch | Each half the mirror image of the other about the axis, the clocked tail device on the axis |
| Wiring | The right half of every row is a mirrored instance. One side's nets run up and the other's back down between two VSS tracks, every other channel flips the halves, and the pairs' Metal5 trunks sit nearest the rows |

The four series load segments read 0.9% above one 88 um resistor in
simulation, and the two halves of the cascode bias resistor 0.7% above one
40 um resistor. LVS merges series segments, so the schematic keeps one device
each.

| Run (`signoff sim signoff/sar_core.toml comparator_offset --corner tt`) | Netlist | Figure |
|---|---|---|
| `--samples 30` | extracted | sigma 1.796 mV, mean 0.881 mV, -2.54 to +3.49 mV |
| `--samples 30 --schematic` | schematic | sigma 1.875 mV, mean -0.159 mV |
| `--samples 0` | extracted | 0.85 mV |
| `--samples 0 --schematic` | schematic | 0.005 mV |

The sigma is the same with the schematic and the same seeds, so the layout does
not widen it, and the margin against 2 mV (about 10%) belongs to the circuit.
The 0.85 mV left without mismatch comes from the latch nodes' wiring (XA carries
about 3 fF more than XB) and does not count in the sigma. The bench bisects
over +/-30 mV in 15 trials of 72 ns, with the strobe half a clock after SMP
falls as in a conversion's first decision. It first ran with a 50 ps print
step at 33 s a sample. With a 1 ns print step it takes 13 s. The nominal flip point
read 0.8597, 0.8487, 0.8432 and 0.8414 mV with steps of 20 ps, 50 ps, 200 ps
and 1 ns (`ngspice -b` on copies of the run deck). That is 18 uV at most, about
1% of the limit, and the same for every sample, so the 1 ns step is kept.

| Failure | Cause | Fix |
|---|---|---|
| Offset of -27 mV on the first extracted comparator (schematic 0.005 mV) | Each pair's nets ran side by side and every trunk sat on the left, which loaded the latch nodes unequally (XB to OA 12.7 fF against XA to OB 1.8 fF, OB to SET 14 fF against OA to SET 3.6 fF) | Mirrored trunks and VSS shields gave 0.43 mV at 24,500 um2. The kept layout runs one side up and the other back down between VSS tracks with the halves flipped every other channel, 0.85 mV at 14,605 um2 |
| DRC M2.d on each rppd head | The head's Metal2 pad was 0.096 um2 against 0.144 um2 | 0.31 x 0.5 um pads |
| Offset deck stopped | `meas ... find v(a) - v(b)` is refused by ngspice | Two measures and a difference |

### Sampling switch

| Item | Choice |
|---|---|
| Size | 53.0 x 64.0 um, 3,392 um2, used twice by the top netlist |
| Rows | One NMOS row with the boot capacitor beside the sampling device at its end, one PMOS row in a VDD well |
| Boosted PMOS | XTUP and XTG in a well of their own, tied to BT by their own ntaps |
| Sampling device | Drain and source swapped in the layout so that the strap beside the gate is IN, which cut G to OUT from 2.0 to 0.3 fF |

The sampling_linearity bench (`signoff sim signoff/sar_core.toml
sampling_linearity`) tracks for 500 ns after a full-scale step from
2.8 kOhm a side into 2.71 pF a side, holds, and reads 300 ns after SMP falls.

| Corner | Extracted (mV) | Limit |
|---|---|---|
| tt | 0.182 | 0.29 mV |
| slow_hot | 0.158 | 0.29 mV |
| slow_cold | 0.145 | 0.29 mV |
| fast_cold | 0.265 | 0.29 mV |

| Failure | Cause | Fix |
|---|---|---|
| 0.305 mV at fast_cold with the 216 fF boot capacitor (schematic 0.171 mV) | The drawn wiring on BT and G, about 17 fF to fixed nodes, shares the boot charge, so the gate drive depends on the step taken while tracking and leaves a memory of the previous level. A run with reltol 1e-6 gave the same figure, an input of zero gave 0, and a run without the full-scale step gave 0.11 mV | Boot capacitor 16 x 16 um (384 fF), which gives about 1.0 V of boost on the extracted cell at tt and 0.265 mV |

### Sign-off of the four cells

`signoff run signoff/sar_core.toml -j 3` gave SIGNOFF PASS: DRC and LVS of the
four cells, the four rows and the dac_unit_missing fault (one unit of bit 6
left out of the P array), which LVS of cdac caught. It took about 3.5 minutes.

| Row | Worst | Where | Limit |
|---|---|---|---|
| dac_dnl | 0.0904 LSB | slow_cold | 0.25 LSB |
| comparator_offset | sigma 1.7965 mV | tt, 30 samples | 2 mV |
| sampling_linearity | 0.2645 mV | fast_cold | 0.29 mV |
| ladder_ratio | -0.1335% | tt, 3 sigma of 30 samples | +/-0.2% |

| Cell | Area (um2) |
|---|---|
| cdac | 52,750 |
| comparator | 14,605 |
| ref_ladder | 10,942 |
| boot_switch | 3,392 |

### The converter with the SAR core extracted

signoff/abbacap.toml and signoff/crossings.toml give the four cells their
layout keys, so every row runs with the six drawn cells extracted and only
bias, exc_driver and the kit's buffers from schematics. Single benches at tt
with the drawn SAR core (`signoff sim signoff/abbacap.toml BENCH --corner tt`)
gave:

| Bench | Figure |
|---|---|
| sweep_fine | transfer_error_steps 0.4329, function_errors 0 (0.499 with the SAR core schematic, in the run beside it) |
| power | total_mw 0.78455 (0.782 before) |
| sleep | sleep_power_uw 0.0907 |
| wake | wake_error_steps 0, power_1ks_uw 6.86 |
| offset, 3 samples | input_ff -6.01 fF at 3 sigma of 3 samples |
| model | disagreement_steps 0, sampled_difference_steps 0.2171 |

The pair steps that the model bench measures at the comparator input are
4504.25, 2252.85 and 1126.39 uV, the model's comparator offset -0.800 mV (the
drawn comparator's own 0.85 mV).

**Sampled voltage beside the model's count.** The model bench now prints
sampled_difference_steps: the largest difference between the model's sampled
voltage and the transistors' top-plate difference after the sampling edge, in
pair steps of each point's segment. Read 0.5 ns after SMP falls, it gave 0.079
steps with the SAR core schematic but 1.018 steps with it drawn, at the same
words. The top plates ring for about 2 ns after the edge (+0.6 mV at 0 pF
0.5 ns after it, 0.01 mV from 3 ns on), and the drawn comparator joins its
gates 12.1 ns after SMP falls where the schematic's joins after about 1 ns.
The bench now reads the plates as the comparator's connecting signal CON rises
through a tenth of the supply, which gave 0.2171 steps at tt.

### Simulation time with the SAR core extracted

The first fine sweep with the drawn SAR core took about a third more CPU a
conversion than the schematic beside it. Short copies of the run deck (three
conversions, `rusage all`, run side by side) showed where:

| Copy | Newton iterations | Load (s) | Factor (s) | Analysis (s) |
|---|---|---|---|---|
| SAR core schematic, Sparse 1.3 | 21,644 | 67.6 | 5.2 | 77.5 |
| SAR core extracted, Sparse 1.3 | 23,433 | 90.8 | 19.5 | 118.5 |
| extracted, KLU, shorted dummies dropped | 23,432 | 73.4 | 7.2 | 87.3 |
| extracted, KLU, every parasitic capacitor of the SAR core removed (diagnosis only) | 21,784 | 70.0 | 3.6 | 78.4 |

The 1,833 coupling capacitors of the extracted DAC fill in Sparse 1.3's factors,
which took three to four times as long, and they add 8% Newton iterations. KLU
factors the same matrix in a third of the time and gave the same words at tt,
slow_cold and fast_cold. The 104 dummy MIM units of the DAC (and 26 of
ca_network) each added a node through the kit's 55 mOhm series resistor, and
layout/merge_fingers.py now drops them. On the schematic netlist KLU took
58,805 iterations against 21,644, so it pays only on the extracted netlists.
Grounding the coupling capacitors under 1 fF (both halves to VSS, top plates
excepted) left the iterations at 23,468 and was not kept.

Whole fine sweeps at tt, run side by side (`signoff sim signoff/abbacap.toml
sweep_fine --corner tt -j 1` in three work trees, with one model bench running
for part of the time):

| Netlist | conversion_cpu_s | transfer_error_steps |
|---|---|---|
| SAR core schematic (6d38b15) | 21.15 | 0.499 |
| SAR core extracted, Sparse 1.3, dummies kept | 27.73 | 0.4329 |
| SAR core extracted, KLU, dummies dropped (as kept) | 23.06 | 0.4329 |

Extraction added 6.6 s a conversion, and KLU with the dummies dropped won back
4.7 s of it. The 1.9 s left (9%) are the 8% more iterations that the coupling
capacitors bring, which the settings tried here did not remove.

Run alone afterwards on this machine (`signoff sim signoff/abbacap.toml
sweep_fine --corner tt -j 1`, nothing else running), a fine conversion with the
SAR core extracted took 21.22 s of CPU, with the same transfer error. The
13.9 s alone of the section Simulation time was measured in an earlier session
with the SAR core schematic, and the schematic was not run alone here, so the
two do not compare.

### Whole CI with the SAR core extracted

.ci/run on a clean clone of e9f5e44, with an empty HOME on 8 cores, passed with
SIGNOFF PASS on all four configurations in 43.3 minutes and 216.5 CPU-minutes:
1296 s of specification rows and 729 s of faults in signoff/abbacap.toml, 417 s
of rows in signoff/crossings.toml and about 2 minutes for signoff/sar_core.toml.
The sweeps took 22.0 to 23.1 s of CPU a conversion. That misses the plan's
30 minutes and about 200 CPU-minutes. This machine ran slower than the one of
the CI run of 04486e5 (30.5 minutes, 150 CPU-minutes, 14.4 to 15.8 s a
conversion): the fine sweep with the SAR core schematic took 21.15 s here with
three sweeps sharing the cores. The same run was not repeated on the earlier
machine, so how much of the difference is the machine is not known, and no run
was made on 2 cores. At 216.5 CPU-minutes a 2-core machine of this speed would
need over 108 minutes, close to the 120 that a submission is allowed. The item
stands in signoff/pending as ci_time.

In that run comparator_offset read a sigma of 1.6242 mV, where the run of
`signoff run signoff/sar_core.toml` above read 1.7965 mV with the same seeds.
Between the two, the finger merge began to drop the comparator's two shorted
resistor dummies, which moves the kit's mismatch draws to other devices, so
the two are different sets of 30 samples.

## Wiring of the charge amplifier core

`make layout` drew ca_core as one instance each of ota_fc and ca_network, with
no wire between them and no port label on its top cell. Sign-off listed only
the two leaves, and the benches joined their extractions through the schematic
analog/ca_core.spice, so the summing nodes and outputs between the cells were
ideal wires. Listed as a cell in signoff/ca_core.toml, ca_core failed LVS: no
port was labelled on a drawn shape of the top cell.

Fix: layout/ca_core.py places the OTA mirrored, its trunks facing the network's
6 µm away, and joins the seven shared nets (PM, INX, OUTP, OUTN, CMFB, VDD,
VSS) through Metal4 tracks 3 µm below both cells, stacked as inside the cells.
The ports are labelled on Metal5 at the foot of their trunks. The first drawing
passed DRC and LVS. From `signoff run signoff/ca_core.toml` (this machine,
extracted): ca_core 240,788 µm² and 4,809.5 fF of wiring, against 217,956 µm²
and 4,713.6 fF for the two cells alone.

Every bench of the core now simulates the one extraction of ca_core. The
stability bench's opened copy still joins the two leaves, because its probes
open the loop between them. The settle bench no longer prints the tail's Vds,
which no row read: the flat extraction names the node xamp.xota_tail and the
schematic, which `make crossings` simulates, xamp.xota.tail.

The clean-clone CI of 7da8cfe failed: the model bench runs benches/ota_gain.sp
on ota_fc, which its cell list no longer named (fixed in b4b1ca9). Its other
rows matched the CI of e9f5e44 within the figures' last digits (transfer_fine
0.4329 steps at tt, model_settling_tau 28.735 ns at slow_cold against 28.697),
but the sweeps took 29.4 to 32.2 s of CPU a conversion against 22.0 to 23.1 s.

**The extra time is the machine's.** A fine sweep at tt of a785f66 (the two
leaves joined by the schematic) and one of this change ran side by side on
this machine, each `signoff sim signoff/abbacap.toml sweep_fine --corner tt`:

| Run at tt, side by side | ngspice analysis (s) | conversion_cpu_s | transfer_error_steps |
|---|---|---|---|
| a785f66, leaves joined by the schematic | 747.9 | 40.74 | 0.4329 |
| this change, ca_core extracted whole | 751.7 | 40.95 | 0.4329 |

The one flat core costs 0.5 % and gives the same nine words. Both took nearly
twice the 22 s a conversion of the CI of e9f5e44, so the machine itself ran
slower that day, and the change stays.

**The model bench's noise run hung at fast_cold.** The next CI (f11f897) failed
on model_agreement: the model bench had not finished at fast_cold after 30
minutes. Its noise run (benches/noise.sp) found no operating point on the flat
extraction: Newton failed, then dynamic and true gmin stepping and source
stepping, and ngspice's transient op, which does not settle through the deck's
1 Gohm paths, ran on. With the two leaves joined by the schematic, the same deck
and corner converged through dynamic gmin stepping. The devices and their
connections are the same (LVS matches), so the difference is the order of the
flat netlist's nodes in Newton's start. Fix: a nodeset starts OUTP and OUTN at
VCM, where the deck's servo holds them. The operating point then converges by
dynamic gmin stepping at all four corners. From `signoff sim
signoff/abbacap.toml noise --corner tt,slow_cold,slow_hot,fast_cold` (extracted
core): input_rms_ff 0.3916, 0.3537, 0.4392 and 0.3560 fF, the first and third
as in the CI of 7da8cfe. A larger DC iteration limit (itl1=1000) in place of the
nodeset also converged at fast_cold, with the same figures.

## First word after power-up and the corner of the trim

The datasheet said when the first word after RST_N appears but not whether it
is good, and it gave the trim points without the conditions of the Results
figures. The first word after a power-up is sampled while the bias and the
common-mode feedback still settle, so it can miss the transfer-error limit. No
bench here judges it: the converter benches drop their first conversion as a
warm-up and the start-up row judges the second. The Results figures use a trim
taken at the corner of each sweep, and a trim held from one corner over supply
and temperature was not run here.

Fix, in the datasheet alone: "Conversion and timing" and the rules of "Sleep and
wake" tell you to drop the first word after RST_N is released, and "Decoding and
trimming" says that the Results figures use a trim taken at the sweep's corner.
No delay from the supply to RST_N is given, because no run here measured one
after which the first word is right at every corner.
