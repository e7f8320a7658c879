Changes from the published timer
================================

onager-tick ports the program-and-hold timer of Y.-S. Lin et al., "A 150pW Program-and-Hold Timer for
Ultra-low-Power Sensor Platforms" (International Solid-State Circuits Conference, 2009), as it is
summarised in M. Seok et al., "Circuit Design Advances to Enable Ubiquitous Sensing Environments",
section III, "ULP Watchdog Timer Design". The technique is kept: a temperature-insensitive current
source, self-biased by a resistor, runs briefly, its bias voltage is sampled onto a track-and-hold,
the source is shut off, and an oscillator that draws far less current runs from the held voltage
until the next programming.

The published figures used here are those of the summary: 0.13 um CMOS, a nominal period of 0.09 s
at 600 mV, reprogramming every 2 to 4 minutes, a 5 % frequency deviation at the worst-case
temperatures when programmed every 2 minutes, 2 % from 600 mV to 550 mV, 100 to 150 pW, 0.019 mm2.

============================  ==========================  ==================================  ============================================
Item                          Published                   onager-tick                          Reason
============================  ==========================  ==================================  ============================================
Process and supply            0.13 um CMOS, 600 mV        IHP SG13G2, 1.08 to 1.32 V through  the SoC supplies the timer from its 1.2 V
                                                          10 kohm                             rail, and sg13_lv logic runs at 1.2 V
Period                        0.09 s                      10 ms tick, four periods of a       the implant's wake-up interval
                                                          ring near 400 Hz
Programming interval          2 to 4 minutes              250 ms, 100 ring periods            hold leakage of the kit's devices at 70 C,
                                                                                              budgeted at 15 fA on 10 pF for 1 % drift
Held devices                  not stated in the summary   sg13_hv held pair and switches      the 2.2 nm lv oxide tunnels, 8 pA at ff
                                                                                              70 C against a 15 fA budget
Sampling switch               track-and-hold              two stacked sg13_hv switches, the   keeps both switches at negative VGS while
                                                          intermediate node pulled to vdd     the source is off
                                                          between refreshes
Temperature compensation      resistor self-biasing       series rppd and rhigh mix set       the ring charge rises with temperature, so
                                                          against the ring's TC(Q), with a    the current must rise with it
                                                          temperature-rising ring rail clamp
Trim                          not stated in the summary   five-bit cap_cmim bank split over   the kit's R and C corners move the period
                                                          the three ring nodes, one           by about +23 % and -21 %
                                                          production trim at 27 C
Output                        not stated in the summary   regenerative level restorer to vdd  a kit inverter on a starved edge draws
                                                                                              about 4 fJ per ns of edge
Sequencing                    not stated in the summary   SystemVerilog sequencer, divide by  refresh timing and the 10 ms tick come
                                                          4 then 25 states                    from one counter chain
Power                         100 to 150 pW               6.87 nW at typical and 27 C,        the sequencer's leakage is about 4.8 nW of
                                                          191 nW at fast (CI run of commit    it at typical and 185 nW at fast
                                                          5843172)
============================  ==========================  ==================================  ============================================

The summary also notes that the published timer needs three reference voltages to bias its analog
circuitry. onager-tick derives every bias from the one sampled current, so it needs no reference.
