# onager-tick

onager-tick is a program-and-hold wake-up timer, hard IP for an intraocular-pressure implant SoC on
IHP SG13G2. It gives the SoC a 10 ms tick, held within 5 % from 0 to 70 C at under 8 nW at
typical and 27 C (191 nW at the fast corner, in the CI run of commit 5843172), in place of a crystal
that the implant has no room for.

A temperature-compensated beta-multiplier current source runs for one ring period in every 100. Its
bias voltage is sampled through stacked sg13_hv switches onto a 10 pF hold capacitor, the source is
switched off, and a matched sg13_hv readout on the held gate feeds a three-stage current-starved ring
near 400 Hz until the next refresh, 250 ms later. The ring's swing is clamped to a level that rises
with temperature, so the charge per period tracks the bias current. A regenerative restorer brings
one ring node to the supply, and a sequencer divides the ring by four for the tick and schedules
the refresh. A five-bit capacitor trim, set once at 27 C, takes out the process spread. The bias
source and the hold are drawn as one cell, tick_core.

```
          enable, sample
   +-----------------------------------+
   |                                   |
+--v------------------------+  iring  +-----------+  ring  +--------------+  clock  +----------------+
| tick_core (drawn)         |-------->| tick_ring |------->| tick_restore |-------->| tick_sequencer |--> tick
| beta multiplier, hv stack,|         | 3 starved |        | regenerative |         | SystemVerilog, |
| 10 pF hold, readout       |         | stages,   |        | latch, kit   |         | d_cosim        |
+---------------------------+         | ptat clamp|        | inverter     |         +----------------+
   ^                                  +-----------+        +--------------+             |    |
   |                              load0..2 |  <-- 3 x tick_trim <-- trim[4:0]           |    |
   +----------------------------------------------------------------------- enable -----+    |
                                    sample <-------------------------------------------------+
```

## Results

Figures from the CI run of commit 5843172 (`bash .ci/run` on a clean clone, `signoff run` of both
configurations, ten fixed-seed draws for the mismatch rows), recorded with the other runs in
Recorded runs (doc/) and given with their margins in the datasheet (doc/datasheet.rst); the row
names are those of the specification. Every transistor row below simulates the drawn core as
extracted (Magic's extraction of tick_core with the parallel units of each transistor merged). The
ring, the trim bank, the restorer and the wires between blocks are schematic, with junction areas
and estimated wire loads. The model rows compare the Python model with one whole-timer run on the
same netlists, and the sequencer rows come from Icarus and from the stock OpenROAD flow. The corners are typical (tt, 1.2 V, 27 C), slow (ss, 1.08 V,
0 C, R and C worst case) and fast (ff, 1.32 V, 70 C, R and C best case).

| Row | Limit | slow | typical | fast | Bench |
|---|---|---|---|---|---|
| function_typical, function: tick period between two sequenced refreshes | 2 % at typical, 10 % | -0.78 % | +0.91 % | -1.15 % | timer |
| period_27c after the production trim | 2 % | -0.93 % (code 5) | +0.94 % (code 14) | -0.36 % (code 25) | trim |
| period_27c_mismatch, 10 draws | 2 % | -0.91 to +0.47 % | -0.90 to +0.88 % | -1.29 to -0.14 % | trim |
| tempco, 0 to 70 C | 5 % | 1.15 % | 0.69 % | 0.92 % | tempco |
| tempco_mismatch, 10 draws at typical | 5 % | | 0.45 to 1.38 % | | tempco |
| line, 1.08 to 1.32 V | 3 % | 0.043 % | 0.27 % | 0.31 % | line |
| hold_drift over one 250 ms hold | 2 % at fast | | | 0.12 % | hold |
| power at 1.2 V | 8 nW at typical | | 6.87 nW | | timer |
| bias_start, 2 ms after enable | 1 % | 0.0075 % | 0.0020 % | 0.00092 % | bias_start |
| bias_start_mismatch, 10 draws | 1 % | at most 0.0097 % | at most 0.0024 % | at most 0.0012 % | bias_start |
| bias_loop gain | -6 dB | -8.31 dB | -8.33 dB | -8.36 dB | bias_loop |
| bias_start of signoff/core.toml, Magic's extraction alone | 1 % | 0.0049 % | 0.0020 % | 0.00095 % | core_start |
| model against one whole-timer run | 2 % | 0.051 % | 0.090 % | 0.047 % | model |
| jitter, an estimate from .noise (stretch) | 0.1 % | 0.106 % (missed) | 0.095 % | 0.085 % | model |
| sequencer, testbench and reset test failures | 0 | | 0 (89032 checks) | | sequencer |
| flow_violations of the stock OpenROAD flow | 0 | | 0 | | flow |
| setup and hold slack with a 5 % derate, slow and fast Liberty | 0 ns | 99.48 and 0.252 ns | | 99.79 and 0.104 ns | flow |

The tempco_stretch row (2.5 %) is printed and gates nothing. Tempco with ten draws at slow and
fast, outside CI (`make mismatch-corners`, commit b0e3b1d), gave 0.53 to 2.01 % and 0.57 to 1.69 %.
The jitter row is a stretch row too, an estimate from .noise, and is missed at slow (listed in
signoff/pending). In that CI run both `signoff run signoff/core.toml` and `signoff run
signoff/timer.toml` ended SIGNOFF PASS, with every gating row met, and 258 tests passed. The three
planted faults of the timer configuration were caught:

- the hold readout drawn at twice its width, model.error_pct 101 to 106 %
- the beta multiplier's second device at a third of its width, bias_loop -3.01 to -3.27 dB
- tracking decoded from the wrong phase bit, 339 failures of the sequencer's testbench

The whole CI run took 3061 s on 8 cores, over the 30 minutes aimed at (signoff/pending,
timer_cpu).

The drawn core is 337.8 um by 207.2 um, 69988 um2 (tick_core.area_um2 from signoff), with 4136 fF
of extracted wiring. It passes the kit's DRC deck and matches its schematic.

![tick_core layout](doc/tick_core.png)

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
Icarus Verilog, Yosys, KLayout, OpenROAD-flow-scripts under FLOW_HOME, the IHP SG13G2 kit under
PDK_ROOT and the `signoff` command):

    make timer    # builds the sequencer and the core, trims and runs the whole timer at typical
    make test     # builds and passes the tests

`signoff` is a tool that this project needs and does not contain. Its last line is the verdict, and
only SIGNOFF PASS is signed off. `signoff run signoff/core.toml` judges the drawn core (DRC, LVS,
extraction and its own bias_start row), and `signoff run signoff/timer.toml` judges every row of the
specification at every corner. CI (`bash .ci/run`) builds everything, runs `make test`, signs off
both configurations and prints signoff/pending. signoff run runs only the benches that carry a
row, so the block benches, `make crossings` and `make mismatch-corners` are recorded runs in
Recorded runs (doc/).

Three more targets serve the datasheet. `make flow` takes the sequencer through the stock OpenROAD
flow into build/flow. `make model-curves` runs the model bench at each corner into build/model and
writes the model's curves there as CSV files. `make datasheet-plots SIGNOFF_RUN=FOLDER` draws the
datasheet's plots into doc/ from those and from a signoff run of signoff/timer.toml
(build/signoff/timer after `make signoff`). matplotlib, which draws them, is installed by
`make setup` from requirements.txt.

## Repository

| Folder | Contents |
|---|---|
| spice/ | one subcircuit a file, and the top level tick_timer |
| layout/ | the klayout.db script that draws tick_core, and the script of its picture |
| rtl/ | tick_sequencer.sv, its self-checking testbench and reset test, its synthesis script and Makefile |
| flow/ | the sequencer's configuration, constraints and hooks for the stock OpenROAD flow |
| benches/ | plain ngspice decks, and the Python command benches of the whole timer, the model, the sequencer and its flow |
| tick/ | production trim, the period model, waveform measurements, the whole-timer harness, the sequencer's leakage on transistors, the Liberty leakage sum, the merge of the core's extraction, the datasheet's plots |
| signoff/ | timer.toml and core.toml, the copied limits, pending |
| tests/ | pytest, tests/cases/, tests/faults/ |
| doc/ | datasheet with its plots, design review, changes from the published timer, block notes, recorded runs, the core's picture |
