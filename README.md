# onager-tick

onager-tick is a program-and-hold wake-up timer, hard IP for an intraocular-pressure implant SoC on
IHP SG13G2. It gives the SoC a 10 ms tick, held within 5 % from 0 to 70 C at under 8 nW, in place
of a crystal that the implant has no room for.

A temperature-compensated beta-multiplier current source runs for one ring period in every 100. Its
bias voltage is sampled through stacked sg13_hv switches onto a 10 pF hold capacitor, the source is
switched off, and a matched sg13_hv readout on the held gate feeds a three-stage current-starved ring
near 400 Hz until the next refresh, 250 ms later. The ring's swing is clamped to a level that rises
with temperature, so the charge per period tracks the bias current. A regenerative restorer brings
one ring node to the supply, and a sequencer divides the ring by four for the tick and schedules
the refresh. A five-bit capacitor trim, set once at 27 C, takes out the process spread.

```
          enable, sample
   +--------------------------+------------------+
   |                          v                  |
+--------+  vbias  +-----------+  iring  +-----------+  ring  +--------------+  clock  +----------------+
|tick_   |-------->| tick_hold |-------->| tick_ring |------->| tick_restore |-------->| tick_sequencer |--> tick
|bias    |         | hv stack, |         | 3 starved |        | regenerative |         | SystemVerilog, |
|beta    |         | 10 pF,    |         | stages,   |        | latch, kit   |         | d_cosim        |
|mult.   |         | readout   |         | ptat clamp|        | inverter     |         +----------------+
+--------+         +-----------+         +-----------+                                   |    |
   ^                                      load0..2 |  <-- 3 x tick_trim <-- trim[4:0]    |    |
   +----------------------------------------------------------------------- enable ------+    |
                                    sample <--------------------------------------------------+
```

## Results

Schematic figures from the CI run of commit b5516a3 (`signoff run signoff/timer.toml`, ten
fixed-seed draws for the mismatch rows), recorded with the block runs in Recorded runs (doc/); the row names
are those of the specification.

| Row | Limit | slow | typical | fast | Bench |
|---|---|---|---|---|---|
| function_typical, function: tick period between two sequenced refreshes | 2 % at typical, 10 % | -0.51 % | +0.65 % | -1.43 % | timer |
| period_27c after the production trim | 2 % | -0.05 % (code 9) | +0.68 % (code 19) | -1.84 % (code 31, clamped) | trim |
| tempco, 0 to 70 C | 5 % | 0.43 % | 0.90 % | 0.84 % | tempco |
| tempco_mismatch, 10 draws at typical | 5 % | | at most 2.11 % | | tempco |
| period_27c_mismatch, 10 draws at typical | 2 % | | -0.78 to +0.72 % | | trim |
| line, 1.08 to 1.32 V | 3 % | 0.005 % | 0.24 % | 0.29 % | line |
| hold_drift over one 250 ms hold | 2 % at fast | | | 0.35 % | hold |
| power at 1.2 V | 8 nW at typical | | 7.98 nW | | timer |
| bias_start, 2 ms after enable | 1 % | 0.0004 % | 0.0003 % | 0.0001 % | bias_start |
| bias_loop gain | -6 dB | -8.79 dB | -8.79 dB | -8.79 dB | bias_loop |

The model, the sequencer's own
bench and flow, and the drawn core are not built yet, and signoff/pending lists them with every row
still open.

Figures come from the schematic (transistors, with junction areas and estimated wire loads) at the
corners of the specification: typical (tt, 1.2 V, 27 C), slow (ss, 1.08 V, 0 C, R and C worst
case) and fast (ff, 1.32 V, 70 C, R and C best case). The core is not drawn yet. Rows still open are
listed in signoff/pending, which CI prints.

## Pins

| Pin | Direction | Function |
|---|---|---|
| vdd_bias, vdd_hold, vdd_ring, vdd_restore, vdd_logic | supply | 1.08 to 1.32 V, all tied to the SoC supply; separate so that each block's power can be measured |
| vss | ground | |
| rst_n | input | asynchronous, low: the bias source runs and the hold tracks it |
| trim0 to trim4 | input | static trim code, trim4 is the MSB |
| tick | output | 10 ms period, 50 % duty |

After rst_n rises, the hold keeps tracking until the second rising ring edge. A ring that has
stopped gives no clock and so asks for no refresh, and only rst_n restarts it.

## Use

Two commands do all the set-up on a fresh machine of this project's kind (Debian with ngspice,
Icarus Verilog, Yosys, the IHP SG13G2 kit under PDK_ROOT and the `signoff` command):

    make timer    # builds the sequencer, trims and runs the whole timer at typical: tick period and power
    make test     # builds and passes the tests

`signoff run signoff/timer.toml` judges every row of the specification at every corner. `signoff` is
a tool that this project needs and does not contain. Its last line is the verdict, and only
SIGNOFF PASS is signed off. CI (`bash .ci/run`) builds everything, runs `make test` and
`signoff run signoff/timer.toml`, and prints signoff/pending. On 8 cores a whole CI run took 1759 s
(commit 5bbfb13) and ended SIGNOFF OPEN: every failing item was on the pending list, and the
planted fault was caught. signoff run runs only the benches that carry a row, so the block benches
are recorded runs of `signoff sim` in Recorded runs (doc/).

## Repository

| Folder | Contents |
|---|---|
| spice/ | one subcircuit a file, and the top level tick_timer |
| rtl/ | tick_sequencer.sv, its synthesis script and Makefile |
| benches/ | plain ngspice decks, and the Python command benches of the whole timer |
| tick/ | production trim, waveform measurements, the whole-timer harness and its store of held periods, leakage sum |
| signoff/ | timer.toml, the copied limits, pending |
| tests/ | pytest, tests/cases/, tests/faults/ |
| doc/ | design review, changes from the published timer, block notes, recorded runs |
