Design notes
============

Each failure met while designing, with its cause and the fix. Figures are from runs of the named bench with
``signoff sim ... --corner C`` on the schematic netlists, rt_array's schematic included, unless a note names
the extracted array.

Phase generator
---------------

- The first non-overlap chains used long-channel stages of L = 2 um. Each stage drives the next one's large
  gate, so the early lead came out at 3.5 ns and the gap at 8.5 ns at tt (1 ns and 3 ns were wanted). We went
  to L = 1 um stages, two for the early lead and six for the gap. At tt the lead is 1.1 ns and the gap from a
  main phase to the other early phase is 4.1 ns; at ss 1.6 and 5.9 ns, at ff 0.9 and 3.4 ns (scratch deck,
  rt_phases alone).
- The phases bench now measures the generator with the gates of every switch it drives and the sequencer's
  enables, at the switch gates and with a control counted as on from 30% of its swing. It gives a gap of
  3.94, 5.71 and 3.23 ns and a lead of 1.04, 1.54 and 0.85 ns at tt, ss and ff (``signoff sim ... phases``).
  The least gap is at the rising clock edge, from the Cf reset complement (cfrstb) to the first tap charge
  switch, and the least lead is from a tap charge switch to the amplifiers' phi1 complement (ph1b).

Switches
--------

- The Cf reset gate started at 2 um, the width of the fixed-level switches. The switch bench gave 5.9 ns at
  ss against the 2 ns budget, because the gate discharges the whole 1.8 pF of Cf and the output end is at the
  top of the swing. It is now 8 um on each device (1.0 ns at ss).

Bias
----

Figures in this section are from the startup bench on the schematic (earlier designs in scratch copies of it).

- The PMOS mirror of the beta multiplier started at 8/2 and then 20/2. pfet_01v8 needs about 1.2 V of Vsg at
  10 uA, so pb sat at 0.28 to 0.4 V and the K side came close to triode. It is now four 10/2 units a side.
- A resistor across the core diode, tried to flatten the current over temperature, widened the spread (ss and
  ff from 0.70 and 1.44 to 0.58 and 1.54 of typical), made the zero-current state stable, and let the start
  node oscillate. It was dropped.
- The start-up sense pull-up first had its gates at vss and took 0.10 to 0.28 uA, up to 2.8% of the
  reference. Its gates are now on nb, with five devices in series: 0.15% at tt and 0.37% at ff.
- Mirror units of L = 2 um moved their current by 4 to 4.6% from 0.6 V to 1.3 V at the OTA node. Units of
  20/4 move it by 1.6 to 2.9%.
- The reference current follows temperature over resistance, as a weak-inversion beta multiplier does: 7.0,
  10.0 and 14.4 uA for a 10 uA target at ss, tt and ff. A weak-inversion input pair's gm moves only about
  -10% and +14% across the same corners, so we left it.
- The start-up latched with its kick on at -40 C and 1.9 V or more. The kick and the sense sink shared one
  return resistor, so a kick of tens of uA lifted the sense source to 0.30 V, the sense (gate on nb, 0.75 V)
  turned off and the pull-up chain held start at vdd. The startup bench missed it because its ramps ran uic,
  which ngspice starts from the operating point's nodesets, so each ramp began with the core running. The
  bench now starts every transient from its own operating point with nb, pb and start held (zero for the
  ramps, pb at vdd for the dead core with the supply up). On the old cell, at 1.98 V and -40 C, the 100 ns
  and 10 us ramps and the dead core settled at 109 to 114 mV on the core resistor against a DC point of 41.7
  to 42.9 mV, with the kick 2.5 to 2.8 times the reference, at tt, ss and ff. The sense now sinks straight
  to vss and the kick alone returns through the resistor copy, which still reads its share. At 1.98 V and
  -40 C the 10 us ramp settles in 8.80, 9.01 and 8.62 us at tt, ss and ff with the kick under 1e-5 of the
  reference, and the reference current and mirror outputs at the sign-off corners are unchanged to the
  printed digit (10.047 uA at tt). Started from zero, the sign-off corners take 9.45, 10.62 and 8.45 us,
  where the preloaded ramps had given 7.1, 8.5 and 6.0 us. Row ``bias_startup_cold_high`` keeps the case.
  A sweep of the bench (tt, ss, ff, ss_low_passives and ff_high_passives, at 1.62, 1.8 and 1.98 V, -40, 27
  and 105 C, lp 0 and 1, 90 runs of ``signoff sim crossings/rotatingtap_crossings.toml startup``) settled
  every ramp and the dead core within 0.005% of the DC point with the kick under 3e-5 of the reference, and
  gave 8.45 to 10.72 us. Ramps of 1 us and 100 us, run from copies of the deck at 1.98 V and -40 C, also
  settle at tt, ss and ff.

Sequencer build
---------------

- vlnggen names its library after the first source that ends in .v, so SystemVerilog sources gave a file
  called ``.so``. The make rule builds in a clean folder and renames it.
- vlnggen's shim gives the first net of a bracketed XSPICE list to the leftmost bit of a vector, so the cosim
  wrapper declares ascending vectors and net n is bit n.

Sequencer flow
--------------

``flow/run_flow.py`` takes rtl/rt_sequencer.sv through the stock OpenROAD flow on sky130hd (settings in
flow/config.mk, constraints in flow/rt_sequencer.sdc) and then times the routed block itself. Synthesis gives
130 cells, placed at 30% utilization on a die of 78.84 um square. The flow repairs the slow and fast corners
together, from the ss_n40C_1v60 and ff_n40C_1v95 Liberty views. At 1.60 V the ss view at -40 C is slower
than the one at 100 C, and 1.95 V is the kit's highest supply, just under the specification's 1.98 V.

The constraints follow the Timing section of the architecture:

=============================================  ==========================================================
Ports                                          Constraint
=============================================  ==========================================================
clk                                            6 MHz (166.667 ns)
en_read, en_samp, en_chg, en_out, valid, lp    settle within 2 ns of the rising edge, never before it
en_dump, en_rst                                settle within 2 ns of the falling edge, never before it
rst_n, lp_pin                                  input delay 0.5 ns at most, 0 at least
every output                                   10 fF load (rt_phases' gated drivers)
every input                                    0.2 ns transition
=============================================  ==========================================================

- The 2 ns count from the edge at the clk port, because rt_phases takes the same clk net. The clock tree's
  latency (0.62 ns at the slow corner) is therefore spent from the 2 ns.
- rst_n and lp_pin are taken as launched by the chip's control registers on clk. Both are synchronized in the
  sequencer, but lp follows lp_pin while the counter is parked, so the pin gets 0.5 ns and lp keeps 1.5 ns.
- The outputs have no port buffers (DONT_BUFFER_PORTS). A buffer cost 0.2 to 0.4 ns of the 2 ns at the slow
  corner, and the load is 10 fF.
- With a hold margin of 0.1 ns the flow left 0.02 ns of removal slack on the synchronized reset once the
  derate below was added. The margin is now 0.25 ns.

Sign-off timing runs OpenSTA in openroad on 6_final.odb, one corner a session, with the SDC, propagated
clocks, a 5% derate early and late, and the flow's own extraction (6_final.spef from OpenRCX, one nominal
RC set for both corners). The violations are the detailed router's DRC records (5_route_drc.rpt),
check_antennas on 6_final.odb, and signal nets of two or more pins without a wire.

Figures of ``signoff sim signoff/rotatingtap.toml flow --corner tt`` on the RTL of commit f7f2c3b (lp registered),
on the routed layout with its extracted parasitics:

=======================  ========  ========
Figure                   slow      fast
=======================  ========  ========
setup slack (ns)         0.224     1.392
hold slack (ns)          0.378     0.208
=======================  ========  ========

The DRC, antenna and unrouted counts are all 0. The run took 99 s of wall time and 141 s of CPU time with the
flow on two threads beside other work. The flow now runs on four threads, because it is the last job ahead of
the hot crossing's filter run in CI; in the CI run of 97e5909 it took 93 s with the same figures.

- The first flow run missed setup by 0.885 ns at the slow corner, on lp alone. lp was decoded from the slot
  register (slot == IDLE) through a mux, and slot resets to 7, so its bits are set-type registers (dfstp).
  The path was 0.62 ns of clock tree, 1.35 ns of register, 0.17 ns of NAND and 0.75 ns of mux, 2.89 ns
  against 2 ns. The rising clock-to-output delay of dfstp is 1.16 ns at the least load in ss_n40C_1v60
  (1.23 and 1.37 ns for the _2 and _4 sizes), so sizing could not close it. Every registered enable met its
  2 ns, with 0.214 ns at least (en_dump[3]). Fix: lp is now a register of its own, reset low, which follows
  the synchronized pin while the counter is parked and otherwise changes at a frame boundary with the
  applied mode. It is low while rst_n is asserted, where it used to follow the pin.
- lp_pin also reached valid's register through mode_match without synchronization, so an lp_pin that is not
  launched on clk could make valid metastable. mode_match now compares only the synchronized pin. An lp
  change that arrives in the two clocks before slot 5 then withholds valid one frame later, and the output
  it lets through was made wholly in the old mode.
- Runs in scratch work folders on the first RTL, with the other settings unchanged: with port buffers in
  place lp read -1.10 ns, and cell sizing not held to the footprint or larger clock tree clusters moved it
  by 0.03 ns at most.

Sequencer verification
----------------------

The logic bench (benches/logic.py) compiles two testbenches with the RTL of rt_sequencer and
rt_filter_model in Icarus and runs them. The model runs with its ideal parameters, so every figure in this
section comes from the RTL and the real-number model, not from transistors.

benches/logic_tb.sv drives rt_filter_model, and through it rt_sequencer, with:

- an input of three tones, a step that changes sign every 40 clock periods and a uniform term from a fixed
  seed, changed in the middle of phi2
- one lp_pin change at each of the twelve half slots of a frame, so both modes, and two pulses that span a
  single rising edge
- two resets after the first, one during the hold after a mode change and one in low-power mode with
  lp_pin changed during reset and again during the synchronizer delay
- a 6 MHz clock, slowed to 1.5 MHz from the cycle after the bench expects low-power mode to be applied

The bench counts its own slot and pointer from reset release and the rising clock edges. Slot 0 of frame 0
starts at the third rising edge after release, with pointer 0, and the pointer advances by one pair a
frame. In the middle of every half slot it compares every enable, valid and lp with the frame rules of the
architecture's Timing section. Phi1 enables must hold their slot's value through phi2, and phi2 enables
theirs through the next phi1.

The output presented at the falling edge that ends slot 5 phi1 of frame n must equal
g0 x[n-1] + ... + g4 x[n-5] within 1 uV, with g = (1, 3, 4, 3, 1)/12 and x[m] the input at that edge of
frame m. No delay is fitted. Frames count from reset release.

valid follows the RTL's rule, which the bench holds as written here:

- The synchronizer presents lp_pin two rising edges late. While the counter is parked after reset, lp
  follows the presented pin.
- valid is low in frames 0 to 5 after reset.
- A pin change presented at a frame end is applied there, and valid is low in the nine frames that follow
  in the new mode.
- valid is also low in a frame whose slot 5 starts while the presented pin differs from the applied mode.

rt_filter_model keeps its hold and integrator values through a reset. The reset hold keeps them out of
valid outputs, because the first valid output (frame 6) reads the samples of frames 1 to 5.

benches/logic_reset_tb.sv runs six rt_sequencer instances, lp_pin 0 and 1 with the clock running, stopped
low or stopped high, and rst_n asserted from time 0. Each instance is then reset at each of the twelve half
slots, and the stopped-clock instances stop their clock during every reset. Eight frames run after every
release, past the first valid output. Every output is sampled every 10 ns from 1 ps on, and each unknown
one is counted with $isunknown.

The figures below are from ``signoff sim signoff/rotatingtap.toml logic --corner tt``, which took about 3 s of
CPU time, and from the testbench logs of the same run.

==========================================  ==========
Logic bench, RTL and ideal model            value
==========================================  ==========
failures                                    0
checks (outputs compared)                   96
enable samples                              2938
reset_unknowns                              0
reset test output samples                   603648
==========================================  ==========

The planted fault tests/faults/sequencer_read_behind.patch moves every read one pair behind, so every
output is the five-tap sum one frame late. benches/logic.py in a patched scratch copy gave failures = 2513
and checks = 96, with none of the 96 outputs within 1 uV.

Amplifier
---------

Figures in this section are from the loop bench on the schematic (earlier designs in scratch copies of it),
unless a note names another bench or the extracted array.

- The vcp cascode diode was first fed from vbn, which itself depends on vcp, so the local bias had a second
  operating point with no current and every operating point needed gmin stepping. vcp is now fed from a copy
  of the vcn diode, and the amplifier alone converges in 7 iterations.
- The replica branch that sets vbn for the CMFB left the output common mode 11.4 mV off at ff with lp = 1,
  which withholds the loop margins. The replica sink is 8% narrower than the current ratio, which centres the
  offset over the corners (at most 6.3 mV, ff with lp = 1).
- The first common-mode loop break held the folding nodes at AC ground and read 5 to 10 degrees optimistic.
  The loop is now broken in a 75 Ohm poly resistor between the CMFB capacitor node and the sink gates, with
  the series voltage replaced by its equivalent current; against an ideal split in a scratch deck the two
  agreed to 0.05 degrees at crossover.
- The kit reports the poly resistor without its temperature coefficient, which gave wrong CM margins at ff in
  phi2. The loop bench corrects with a reference copy of that resistor.
- Loop bench transients first stopped with "timestep too small": ngspice switch elements in DC paths, 1 GH
  inductors carrying DC with floating inner nodes, and static amplifiers following the clocked copy. Each was
  replaced (resistors changed with alter, series resistors opened during the transient, unpowered copies).

- At ff, 105 C, 1.62 V in fast mode the filter read THD -61.8 dBc at fs/20 (filter bench, ``signoff sim ...
  filter --corner ff --at lp=0 --at vdd=1.62 --at temp=105 --samples 0``). The loop bench now holds each
  amplifier's outputs 0.4 V apart inside its DC loop, the swing of a full-scale output, and prints the sink
  and cascode Vds - Vdsat on the low side. At that crossing the NMOS cascodes had 27.6 mV and the sinks
  86.7 mV. The vcn diode (1.7/1.5 um) runs in strong inversion, and the bias current rises to 13.8 uA there,
  so it put the folding nodes at 208 mV. A transient probe of the integrator in the same filter run showed
  its cascodes 31 mV from the edge of saturation at the settled negative peak, and in triode for about
  1.3 ns at each dump edge. The vcn diode and its copy xmb3 are now 2 um wide. At the crossing the sinks
  have 61.8 mV and the cascodes 52.1 mV, and the least sink room over the corners is 49.3 mV at ss, -40 C,
  where the cascodes have 181 mV. Widths of 2.1, 2.3, 3 and 4.5 um gave a sink room at ss of 44.9 mV and
  at the crossing of 41.8, 6.5 and -50 mV for the wider three.
- The same filter run then read -65.2 dBc (-65.24 dBc with the integration settings below), so the
  specification's -60 dBc holds with 5 dB to spare and the stretch -70 dBc does not. The rest of the loss
  follows temperature rather than the corner: tt and ss at 105 C and 1.62 V read -69.1 and -71.6 dBc,
  against -83.6 and -83.4 dBc at their own corners. We read it as the amplifiers' gain (50 dB at tt) falling
  at the output peaks when hot, which is inferred from these runs and was not simulated device by device.
  This is the first recorded attempt on the stretch THD at the crossing.
- The drawn array's P and N halves differ in their parasitics: tap tops to ground of 49.6, 68.6, 79.2, 62.2
  and 40.3 fF against 41.9, 74.1, 85.4, 66.8 and 33.7 fF, 44.6 against 38.5 fF on the Cf tops, and 7.4 and
  6.5 fF from bp and bn to fop against 0.5 and 5.6 fF to fon. With the extraction in the loop bench, the
  differential injection then read low-frequency loop gains of -20 to -500 and gave no margin in most
  configurations, because the two modes mix. In a copy of the netlist with each P parasitic set to its N
  mirror every margin came back (81 to 90 degrees), and a 5% imbalance on the tap tops alone cut the 10 kHz
  loop gain from 305 to 104 with the margins unchanged. The loop bench now measures each differential loop
  with the sink gates held at AC ground, so the common-mode loop is open, and the common-mode loop in runs of
  its own. On the schematic the old and new bench agree to the digit (ss with lp = 1: 77.08 and 52.31
  degrees). The array was then redrawn with halves that extract alike (Capacitor array, below), and on it
  the earlier bench gives every margin again (buffer 80.8 and integrator 87.1 degrees at tt with lp = 0).

Noise
-----

- The first noise estimate was 306 uVrms at tt against the specification's 300. The white-noise excess
  factor of the amplifier is about 7 rather than the 2.5 of the plan, because the 100 uA folding sinks have
  more than twice the input pair's gm and the switches in the loop add their own noise. This is the row's
  record of attempts:

  1. Long-channel sinks (L = 1 um) with a 140 uA tail cut the noise power by about 40% in a scratch run, but
     put the output stack at about 0.34 V at ff, 105 C, 1.62 V, over the 0.3 V budget. Dropped.
  2. The on-chip integrator output load went from 1 pF to 2 pF a side. The integrator's own output term fell
     from 206 to about 160 uVrms and its frozen dump term from 83 to 69 uVrms, and the estimate is 288 uVrms
     at tt (noise bench, ``signoff sim ... noise --corner tt``). The plan's own target of 240 uVrms is not
     met; the buffer term (165 uVrms, tap 2 read) is now the largest.

Capacitor array
---------------

Figures in this section are from the array bench on the extracted array (tt, ss and ff agree to the printed
digit) and from the loop bench of the filter configuration, which simulates that extraction.

- The first drawing was one block of 8 by 6 units with the twelve top-plate buses above it, the tn buses
  farther out than the tp buses, and the four bottom-plate buses below it, crossed by the risers of the
  other columns. Its two halves extracted differently (table below), and the buffer outputs coupled to the
  integrator outputs by up to 7.4 fF. Such a difference turns differential signal into common mode, and
  the loop bench printed no differential margin of either amplifier at tt with lp = 0.
- The array is now two blocks of 8 by 3 units, each in its own dummy ring, around one band that holds all
  sixteen buses on m2 under a vss m3 plane. The upper block and the P rows of the band are the lower block
  and the N rows turned by a half turn with the sides exchanged, so each P-side parasitic is the image of
  its N-side mirror. Each group of each side stays on the centre, since the lower block holds equal
  coordinate sums of P and N units for every group. The bench's ``asymmetry_ff``, the largest P/N
  difference over the pairs below, reads 0 fF against the first drawing's 8.24 fF (tap 0 top), and the
  array_symmetry row holds it under 0.05 fF.
- The buses now span only their own drops, and every vertical between two vss shields 0.6 um away, so each
  tap top is lower than before. The three Cf units of a column share one track, joined by an m4 spine over
  their own plates. That took about 5 fF off the integrator input and raised the fip-fop coupling from 4.4
  to 10.9 fF, a Cf 0.36% larger on both sides.
- The shielded bottom-plate risers cut the buffer to integrator output coupling, but raise bp and bn to
  ground from 44 to 106 fF and fop and fon from 39 to 87 fF. The buffer's least read margin at tt went from
  81.7 to 80.8 degrees, and the noise estimate at tt from 272.73 to 273.36 uVrms.

- The capacitor-only rows take the standard deviation of 64 fixed-seed samples, and each sample's draws go
  to the units in the order of the extracted netlist, which Magic sets from the drawing. The Im figure read
  1.266 on the first drawing, 0.732 on an intermediate one (under the 0.75 bound) and 0.980 on the present
  one. Rerunning the 64 samples of one netlist with its units in 8 random orders gave 0.88 to 1.12. So a
  redraw moves this figure by its own sampling spread of about 9%, and the geometry was not tuned on it.

============================  ================  ================  ================
Mirror pair, fF               first drawing, P  first drawing, N  now, P and N
============================  ================  ================  ================
tap 0 top                     53.37             45.13             9.76
tap 1 top                     73.58             78.30             45.52
tap 2 top                     84.35             89.91             62.70
tap 3 top                     66.64             70.62             52.24
tap 4 top                     43.81             36.33             10.80
Cf top (integrator input)     53.80             46.98             45.06
bp-fop against bn-fon         7.38              5.60              0.00
bp-fon against bn-fop         0.50              6.48              0.14
============================  ================  ================  ================

=========================  ======  ======  ======
Loop bench, lp = 0         tt      ff      ss
=========================  ======  ======  ======
buffer_pm_deg              80.77   80.47   81.18
buffer_cm_pm_deg           65.97   68.98   68.99
integrator_pm_deg          87.08   86.80   87.39
integrator_cm_pm_deg       84.23   84.50   79.79
tail_room_mv               654.97  866.35  413.35
=========================  ======  ======  ======

Filter bench
------------

- The first tt run read -0.69 dB at fs/20, 0.19 dB under the ideal -0.503 dB. The buffer and the dumps
  accounted for about 0.9% of it. The rest was a step of -1.34% of the last output, left on the integrator
  at the start of slot 0. The bench's next-stage switch was the AND of the clock and en_out, and en_out
  falls only about 0.7 ns after the rising edge that starts slot 0. So the switch closed for that time and
  dumped its 0.5 pF, still holding the last output, onto an integrator whose Cf reset had not yet opened.
  The next-stage switch now also waits for a copy of the clock delayed by 3 ns, so it closes only inside
  slot 5.

- A fast-mode filter run cost 919 s at tt and a low-power run 1149 s, with 290,138 and 408,874 timepoints of
  which 78,164 and 78,500 were rejected. ngspice lowers trtol from 7 to 1 for the whole circuit when
  XSPICE devices are present (the d_cosim bridges here), and ``.tran 1n`` caps the step at 1 ns. Each
  setting below ran on one netlist, the run.sp that ``signoff sim ... filter --corner tt --at lp=L --samples
  0`` wrote for the schematic of the earlier landing, with only its options and TMAX changed, four to six
  runs sharing the cores:

  .. list-table::
     :header-rows: 1

     * - Mode, settings
       - CPU s
       - Timepoints
       - Rejected
       - Gain dB
       - THD dBc
       - fs/3 dB
       - fir_error dB
     * - fast, reltol 1e-5
       - 1818
       - 568,882
       - 150,345
       - -0.58306
       - -83.35
       - 77.14
       - -40.775
     * - fast, reltol 1e-4 (before)
       - 919
       - 290,138
       - 78,164
       - -0.58311
       - -83.31
       - 77.11
       - -40.770
     * - fast, xtrtol 7
       - 586
       - 159,487
       - 38,878
       - -0.58289
       - -82.22
       - 76.93
       - -40.793
     * - fast, xtrtol 7, gear
       - 759
       - 213,752
       - 55,610
       - -0.58303
       - -83.35
       - 77.13
       - -40.779
     * - fast, xtrtol 7, TMAX 5 ns
       - 532
       - 132,703
       - 38,391
       - -0.58305
       - -83.03
       - 77.07
       - -40.776
     * - fast, trtol 10, TMAX 5 ns
       - 481
       - 118,066
       - 34,147
       - -0.58304
       - -82.58
       - 77.11
       - -40.777
     * - fast, trtol 10, TMAX 10 ns (taken)
       - 475
       - 115,349
       - 34,183
       - -0.58300
       - -83.08
       - 77.08
       - -40.781
     * - lp, reltol 1e-5
       - 2062
       - 690,599
       - 152,020
       - -0.58038
       - -89.21
       - 76.55
       - -41.077
     * - lp, reltol 1e-4 (before)
       - 1149
       - 408,874
       - 78,500
       - -0.58062
       - -90.39
       - 76.46
       - -41.051
     * - lp, xtrtol 7, TMAX 10 ns
       - 545
       - 143,579
       - 39,084
       - -0.58040
       - -87.19
       - 76.13
       - -41.074
     * - lp, trtol 10, TMAX 10 ns
       - 498
       - 127,465
       - 34,176
       - -0.58046
       - -86.07
       - 76.52
       - -41.068
     * - lp, trtol 10, TMAX 20 ns (taken)
       - 476
       - 120,711
       - 34,225
       - -0.58045
       - -87.99
       - 76.48
       - -41.070

  The taken settings (reltol 1e-4, trtol = xtrtol = 10, TMAX 10 ns fast and 20 ns in lp) agree with the
  reltol 1e-5 run within 0.0001 dB in gain and 0.06 dB at fs/3 and in fir_error. THD is within 0.3 dB in
  fast mode; in lp it is 1.2 dB apart, with both values more than 20 dB under the -60 dBc limit. On the
  netlist of this landing the same settings took 449 s at tt and 464 s at ss in fast mode, and 416 s at
  ff, 105 C, 1.62 V.

Model
-----

rtl/rt_filter_model.sv instantiates rt_sequencer and acts on its enables. At the falling edge that ends phi1
it samples the input into the pair that en_samp names, reads the pair that en_read names onto the tap that
en_chg names, and presents the integrator output when en_out is high. At the rising edge that ends phi2 it
dumps the tap that en_dump names into the integrator, or resets Cf. Each step is the circuit's equation:

- Read: v = x / (1 + (1 + Cin/Ch)/A(v)), the flip-around with the buffer's open-loop gain A, whose inverse
  rises with the square of the output towards its value at the 0.4 V peak. The unsettled share at the end
  of phi1 is lost.
- Dump: charge balance on the integrator input. Cf and the input parasitic keep their charge, the tap brings
  C_s v, and after the dump the tap keeps C_s times the input error -v/A when it opens.
- Noise: kT/C of every sample, tap charge and dump and of the Cf reset, the buffer input reset carried by
  each read, and the noise bench's .noise of each read, dump and the output presentation, from a seeded
  generator.

The model bench measures the figures at each corner: the noise bench's deck and capacitors, and a section
of its own, run in that deck after each configuration's noise, that reads each amplifier's open-loop gain
at its pins with a probe in series with each input, at zero output and at the 0.4 V peaks set by sources in
the DC feedback path, and its gain over frequency. The settling share is
exp(-2 pi fc t) with fc where the magnitude of A times the configuration's feedback factor falls through 1, and t the half
slot less the 4 ns non-overlap.

Runs of ``signoff sim signoff/rotatingtap.toml model --corner tt`` (schematic netlists, extracted array):

- With an 18-frame transistor record (12 fitted outputs) the model read -0.6287 dB and the transistors
  -0.6332 dB, 0.0045 dB apart. Block figures: open-loop gain 323 (buffer) and 324 (integrator), 286 and 287
  at the peaks, crossovers 76.7 and 23.3 MHz, settling shares 2.5e-17 and 9.2e-6. The run took 411 s of CPU
  time, 358 s of it the transistor record. The record is now 14 frames (8 fitted outputs), the least that
  the plan allows, to keep CI inside its aim.
- In the CI run of d2f0b1c the model bench took 274 to 303 s a corner and its planted fault 231 s, at the
  end of the critical path, and CI took 1971 s, over the 30-minute aim. The transistor record now starts
  before the block runs and runs beside them, and stops one clock after its last frame. The same tt run then
  took 173 s of wall time alone (212 s of CPU time) with the figures unchanged to the last digit.
- The ideal model (no parameter file) matches the five-tap response of its sampled input within 6e-14 V.
- The planted amplifier fault draws the vcn diode too wide. In scratch copies at tt: 5 um gave open-loop
  gains of 74 and the model -0.880 dB (transistors -0.916 dB), 8 um gave 31 and -1.430 dB (output common
  mode 7.5 mV from vcm at the imposed CMFB point), and 12 um moved the common mode 19.4 mV, past the 10 mV
  that the configuration decks accept, so the bench gave no value. The fault uses 5 um.

``make model-sweep`` runs the model bench at tt and then doc/model_sweep.py, which sweeps 65 coherent
frequencies from DC to fs/2 (128-sample records) and takes THD over a 1024-sample record at 49.8 kHz.
``make model-sweep`` on commit 547017a (14-frame record) gave the same block figures as the 18-frame run, the
model -0.6183 dB against the transistors' -0.6320 dB (0.0137 dB apart; the model's noise moves an 8-output
fit by about 0.01 dB), and then -0.126 dB at DC, -0.565 dB at 46.9 kHz and THD -74.3 dBc on the model.
doc/model_sweep.rst holds the figures of that run, which drew doc/model_response.png.

Crossings
---------

Every bench ran once at the five crossings with ``make -j8 crossings`` on the redrawn array, and
doc/crossings.rst held every figure. Every row that holds at every corner was met there, the filter
included, but the start-up ramps of that bench began with the core running (Bias), so the latch at 1.98 V
and -40 C went unseen. The least THD at fs/20 is -65.0 dBc at ff, 105 C, 1.62 V in fast mode (-65.0 and -65.1 dBc with
the input common mode 50 mV under and over vcm), where the gain is -0.704 dB and fir_error -32.8 dB. In
low-power mode the same point reads -78.5 dBc. The ss, 105 C, 1.62 V point reads -71.4 dBc.

- The noise estimate, whose limit the specification sets at typical alone, read 350, 326 and 317 uVrms at
  ff, 105 C, 1.62 V, at ss, 105 C, 1.62 V and at ff, 105 C, 1.98 V with high passives on the schematic
  array, against 288 uVrms at tt. On the redrawn array they read 328, 299 and 296 uVrms, against 271 uVrms
  at tt. The ff corner itself, also at 105 C, reads 344 uVrms (``signoff sim ... noise --corner tt,ff``),
  so the rise comes with temperature rather than with the crossing. The kT/C terms grow by sqrt(378/300),
  12%, from 27 C to 105 C. The buffer term grows by 8 to 29% and the integrator output term by 9 to 19%,
  with loads and feedback factors within 2% of typical. The largest rise is at ff, 105 C, 1.62 V, where
  the bias gives 13.8 uA for its 10 uA target (10.3 and 10.6 uA at the other two hot crossings). We read
  the rest as a larger excess noise factor: more current raises the folding sinks' gm, while the
  weak-inversion input pair loses gm/Id with temperature. This is inferred from the printed terms, and no
  device-by-device noise breakdown was run.
- The phases bench gives identical figures at ss and at ss with low passives (gap 5.71 ns, lead 1.54 ns),
  because rt_phases and the switch gates have no resistor or MIM capacitor of the kit. The least gap at a
  crossing is 3.24 ns at ss, -40 C, 1.98 V, and the least lead 0.84 ns there.

rt_sampler layout
-----------------

layout/rt_sampler.py draws the eight gates as two columns a side, each PMOS above its NMOS, with the
readback gates next to the centre line. Every transistor comes from Magic's generator as two fingers of
4 um in its own guard ring (n tap on vdd for the PMOS, p tap on vss for the NMOS), inside one substrate
ring on vss. The N half is the mirror image of the P half, so in build/extracted/rt_sampler.spice every
P capacitance equals its N mirror (bus to input 2.84 fF, bus to readback 2.86 fF, input to vss 1.21 fF).
The cell is 361.5 um^2. Time constants below are from the sampler bench of signoff/rt_sampler.toml.

- The first drawing failed DRC in three places. The NMOS gate joiner stood 0.13 um from the via pad on
  the last stripe, which is wider than the stripe, so it now keeps 0.15 um from the pad. The bottom poly
  contacts of the PMOS, left unconnected because the poly joins them to the top ones, carry met1 pads of
  0.071 um^2 from the generator, under the 0.083 um^2 least area, so they now get a bar like the top
  contacts. The NMOS gate riser was centred off the 5 nm grid, which made its via1 0.145 by 0.155 um, so
  the riser centre is now snapped. LVS matched from the first run.
- That drawing had four fingers of 2 um. The bench gave 1.29 ns at ss on the extraction, against 0.81 ns
  on the schematic, because the lvt NMOS models give narrower fingers a higher threshold. At ss, -40 C and
  1.62 V with the gate at 0.79 V, an NMOS of 8 um reads 1153 ohm as one finger, 1454 ohm as two and
  2031 ohm as four. Two fingers of 4 um give 0.988 ns at ss. The schematic keeps w = 8, which LVS
  matches against the merged fingers.

=========================================  ======  ======  ======
Gate time constant, ns                     tt      ss      ff
=========================================  ======  ======  ======
schematic (``--schematic``)                0.206   0.811   0.153
extraction, ``signoff run``                0.215   0.988   0.146
=========================================  ======  ======  ======

With vcm = vdd/3 the bench sweeps vcm +- 0.25 V widened to take in 0.29 to 0.79 V, that is 0.29 to 0.85 V at tt
and 0.29 to 0.91 V at ff. Input and readback gates read alike on both sides to five digits, because they are
drawn alike. In the filter's switch bench at tt, run on a copy of signoff/rotatingtap.toml with the sampler's
layout, tau_input_ns and tau_readback_ns read 0.21526 against 0.20633 on the schematic, and tau_ns stays at
0.63255 (the hold switches). At ss they read 0.98794 against 0.81066, and tau_ns stays at 1.1932 (the buffer
output short).

Array DC weight
---------------

The filter's DC gain is the sum of the five tap capacitances over Cf, where each capacitance takes in every
coupling between its own two plate nets. Every tap unit reaches its track on one m4 strap, which adds about
0.17 fF to its own bottom plate, 2.06 fF over the twelve tap units of a side. The three Cf units of a
column were joined by an m4 spine over their own plates, and Magic counts m4 over a bottom plate even where
capm lies between them. Cf thus carried 10.87 fF of fip-fop wiring against the taps' 2.06 fF, which put
the sum of the taps over Cf at 0.99514 at tt.

- Each Cf unit now reaches its column's one track on a strap of its own, drawn as a tap unit's strap is,
  and the track runs down the channel to the unit farthest from the band. Between two straps a vss piece
  stands between the track and the edge of the plates, and an m4 tie over the plate gap joins it to the
  outer shield of the column on the left. The fip-fop coupling fell from 10.87 to 2.29 fF, and no tap
  coupling changed.
- The array bench now prints ``dc_weight``, the side whose sum of the taps over Cf lies farther from 1,
  and the array_dc_weight row holds it between 0.999 and 1.001 at every corner.
- The Cf top to everything but its bottom plate rose from 45.06 to 55.15 fF, and fop and fon to vss from
  60.50 to 76.38 fF, most of it from the ties.

The table gives the figures of ``signoff run signoff/rt_array.toml`` on 4335e91 (before) and on f5ec786
(after), both on the extracted layout. The earlier bench did not print ``dc_weight``, so its value is
taken from the c_tap and c_cf figures that the run printed, by the same function. Both runs end in
SIGNOFF PASS, and the planted centroid fault is caught in both (2.625 um).

========================  =======================  =======================
Figure                    4335e91 (tt, ss, ff)     f5ec786 (tt, ss, ff)
========================  =======================  =======================
dc_weight                 0.99514, 0.99573,        0.99989, 0.99990,
                          0.99442                  0.99987
Cf, fF                    1806.61, 2057.34,        1798.03, 2048.77,
                          1574.17                  1565.59
array_notch, dB           96.81, 97.94, 95.61      96.81, 97.94, 95.61
array_centroid, um        0                        0
array_symmetry, fF        0                        0
array_residual_re         1.0497                   1.0497
array_residual_im         0.9803                   0.9803
========================  =======================  =======================

Runs of ``signoff sim signoff/rotatingtap.toml BENCH --corner tt --samples 0`` on the same two commits,
with the other blocks from their schematics and the array extracted:

- The model bench read a model gain at fs/20 of -0.5772 dB against -0.6183 dB, and the transistor record
  -0.5909 against -0.6320 dB. The integrator's crossover fell from 23.27 to 22.98 MHz, and its settling
  share rose from 9.2e-6 to 1.1e-5.
- The noise estimate read 271.55 against 270.99 uVrms.

Attempts, each from ``signoff sim signoff/rt_array.toml array --corner tt --samples 0`` on a working copy
of the script (extracted layout):

1. A track of its own for every Cf unit, as in the tap columns, brought fip-fop to 2.07 fF and the sum of
   the taps over Cf to 1.0000, but the Cf top to ground rose to 123.9 fF, because eight more shielded
   tracks a side cross to the band. The three units of a column now share one track.
2. The shared track with no vss between the straps left fip-fop at 3.45 fF and the sum at 0.9992, because
   the track's fringe reaches the edge of its own column's bottom plate 1.3 um away. The vss pieces and
   their ties took it to 2.29 fF.

rt_ota layout
-------------

layout/rt_ota.py draws the amplifier from Magic's generator units, without their guard rings, in rows about
a centre line. The N half is the mirror image of the P half. Where a differential pair of tracks runs across
the centre line, the two tracks change places there, one on a met1 jog and the other on a met3 jog, and the
pair takes met1 on the other side in its next row. From the top the rows are:

- the ib mirror: ten tail units about the ib diode, then halves of xmb1 and xmb2
- xmtp and xmtn, alternating, with the booster tails at the ends
- the PMOS cascodes, alternating, with halves of xmcpr and xmpcb
- the input pair in its own well on tail, as D A B B A D over D B A A B D (A is xm1, D a dummy on tail)
- the NMOS cascodes, alternating, with their gates on two lines above the row and halves of xmcr
- the sinks, alternating, on one gate bar, with halves of xmsr.

The input pair is drawn whole, and a half turn about its centre exchanges xm1 and xm2 with their lines.
Beside it each booster has its input pair in a well on its own tail, its loads, its 75 Ohm resistor and its
gate capacitor. The CMFB resistor lies under the sinks, with Cc, Cs and the switches on both sides of it, and a
p tap ring on vss surrounds the block. The cell is 56.1 by 129.1 um (rt_ota.area_um2 = 7247.1).

Every device keeps its schematic size. The large devices are split into units of one finger: xmd is one unit
and xmt ten, xmtp and xmtn five each (12 um), the PMOS cascodes two each (15 um), the NMOS cascodes four each
(10 um), the sinks five each (12 um), and xm1 and xm2 are quarters of 15 um. The single-ended bias devices are
split into mirror halves, which LVS merges again. Magic extracts every gate finger as a device of its own,
and the filter's two amplifiers are evaluated device by device in every run that simulates them, so the
drawing keeps the fingers few. build/extracted/rt_ota.spice holds 99 MOSFETs, the four input dummies among
them, against 55 in the schematic. The earlier drawing, from units of two fingers, gave 154 in a cell of
56.1 by 82.3 um (4622.6 um2). A unit of one finger is twice as tall, so the rows are too.

A unit of one finger has one source stripe and one drain stripe. In the P half every unit of a row has its
source on the left, and the mirror image puts the N half's sources on the right, so each device of a P/N pair
has units with current in both directions (two and two in the cascodes, three and two in xmtp, xmtn and the
sinks). Mirroring every other unit would face like stripes, but with P and N alternating it would give all
units of one device one direction and all units of its partner the other. The input quarters have their
sources on the outer side of each half, so the half turn maps sources onto sources.

Magic has generator procedures for the fixed-width high-poly resistors only, so the three 10 um resistors
are drawn from rectangles as those cells are, and Magic extracts them as res_high_po w=10 l=1. In
build/extracted/rt_ota.spice every MIM capacitor is its own device, and every probed inner net keeps its
name.

The gain bench (benches/ota.sp) reads the extracted amplifier alone in the buffer's read configuration. Its
CMFB node is held by a search of operating points, which ends within 1 mV of vcm in 14 or 15 steps.

=============================================================  ======  ======  ======
Gain at 1 kHz, dB                                              tt      ss      ff
=============================================================  ======  ======  ======
gain_db, schematic (``signoff sim ... ota --schematic``)       72.50   71.08   71.07
gain_peak_db, schematic                                        71.83   70.70   69.59
gain_db, extraction (``signoff run signoff/rt_ota.toml``)      72.67   71.52   70.95
gain_peak_db, extraction                                       71.99   71.13   69.51
=============================================================  ======  ======  ======

The extraction of the two-finger drawing read 72.17, 70.86 and 70.60 dB at zero output and 71.55, 70.52 and
69.28 dB at the peaks, 0.2 to 0.7 dB less. The fingers of 10 to 15 um fall in the kit's model bins for
widths of 7 um and more, as the schematic's devices do, where the 5 and 6 um fingers of the PMOS sources,
NMOS cascodes and sinks fell in the bins from 5 to 7 um. We have not separated that from the change in
wiring.

The P and N halves extract alike to 0.12 fF. The wiring on the folding nodes is larger than the schematic's
old estimate of 4.5 fF, mostly from the drain tracks over the input pair's tail stripes and the fp-fn track
pairs. Against the two-finger drawing, outp and fp each carry 8 to 9 fF more, because the rows are taller
and the risers between them longer.

==============================  ========  ========
Extracted wiring, fF            P         N
==============================  ========  ========
outp, outn (total)              42.263    42.266
fp, fn (total)                  56.235    56.118
cmc to outp, cmc to outn        7.172     7.172
inp, inn (total)                13.748    13.670
gp to vss, gn to vss            10.309    10.402
==============================  ========  ========

We ran the filter and loop benches once at tt on both drawings, the two runs of each bench side by side on the
same machine (``signoff sim signoff/rotatingtap.toml BENCH --corner tt --samples 0 --at lp=0 --at vdd=1.8
--at temp=27``, with rt_array, rt_ota and rt_sampler extracted and the other blocks as schematics). The
results are in the table below.

==============================================  ==============  ==============
Run at tt                                       one finger      two fingers
==============================================  ==============  ==============
filter, ngspice analysis time, s                804.5           1004.8
filter, gain at fs/20, dB                       -0.4972         -0.4975
filter, THD at fs/20, dBc                       -92.77          -92.10
filter, attenuation at fs/3, dB                 72.13           71.84
filter, fir_error, dB                           -62.30          -62.66
loop, wall time, s                              609             737
loop, buffer phase margin, deg                  79.63           80.12
loop, buffer common-mode phase margin, deg      70.35           71.12
loop, integrator phase margin, deg              85.65           85.90
loop, ota_gain and ota_gain_peak, dB            72.69, 72.01    72.19, 71.57
loop, tail room, mV                             648.0           648.7
==============================================  ==============  ==============

Both filter runs took 116.9k timepoints, so the time is saved in every timepoint.

Faults met on the way, each fixed in the script:

- KLayout m3.2 at every crossover: the met3 jog was narrower than its via pads and left a 0.15 um notch. The
  jog is now as wide as the pads.
- m1.2 at the NMOS cascode and sink gate bars: a bar centred on the generator's gate pads came 0.115 um from
  the stripes. Bars now grow away from their device.
- m1.2 at the switch gate bars and at the xmncb diode: via pads stood across the bar toward the stripes, and
  the diode's drain bridge left a 0.04 um notch beside its via. Vias on bars now take pads along the bar, and
  the bridge reaches the via.
- m1.3ab under the sinks: the cmg bar joined the resistor terminal as one met1 area over 3 um wide, which
  needs 0.28 um to the stripes. The bar now reaches the terminal on four narrow fingers.
- m2.4 and m2.4_a: via1s at the ends of met2 lines lacked met2 around them. Every via1 now carries its own
  met2 pad.
- capm.2b_a: the sap riser ended 0.5 um from the Cs bottom plate. It now stops 1.34 um below the plate and
  reaches the top plate on met4.
- m3.3cd: the vbn riser between Cs and Cc stood 0.3 um from the plates, which as wide met3 need 0.4 um. The
  gap between the capacitors is now 1.4 um.
- Magic LU.2: the sinks lay over 15 um from a substrate tap. A p tap strip now runs between the NMOS rows.
- LVS, tail on vdd: the step that merges implants across small gaps also closed the nwell, and joined the
  tail well to the vdd well 1.19 um away, where no DRC rule could see it. Wells are no longer closed, and
  the input pair and the boosters moved 0.4 um down.
- LVS, vcn and pr in two pieces: each half of xmb1 and xmb2 reached only its own side. Their row tracks now
  run across the centre line.
- nwell.2a and hvi.5 (Magic): the well boxes of the booster pairs and the switch PMOS ended short of the
  generated cells' own wells and left 0.14 um slits. The boxes now cover the cells' wells.
- LVS, vdd shorted to vss (units of one finger): the top edge of the switch well was a fixed coordinate, so
  when the rows grew the well reached up over the gate capacitors and the substrate strip above row F. The
  edge now follows the switch row.
- m1.6 (KLayout and Magic) on the input quarters: the bar over the single gate pad of a unit of one finger
  was 0.31 by 0.26 um, under the 0.083 um2 area. Bars now grow to 0.36 um along the pads.
- Magic LU.3 in row B: at 12 um the row lay over 15 um from the well strips above row A and below row C. A
  third strip now runs between rows B and C.
- Magic LU.3 in the input pair: the middle of the pair lay over 15 um from the tap strips above and below it.
  Tap columns beside the pair close them into a ring.
- Magic LU.2 at the booster loads: once the rows grew, the loads lay over 15 um from the ring. A substrate
  strip under each pair of loads takes their ground.

Amplifier gain
--------------

The folded cascode gave about 50 dB (323 at zero output at tt, 119 at the 0.4 V peaks at ff, 105 C,
1.62 V), against 66 dB at zero output and 60 dB at the peaks wanted at every corner and at that crossing.
The attempts below are from a study deck of rt_ota alone (an ideal CMFB, the filter's rt_bias, 1.5 pF a side)
and from ``signoff sim signoff/rotatingtap.toml loop --corner tt`` on the schematic.

- Longer channels alone. Output-stack devices at L = 1 to 2 um and the PMOS sources at 1.2 um, on a wider
  unit so that every mirror keeps one length, gave 64.4 dB at zero output and 62.6 dB at the peaks at tt,
  ss and ff, but 54.8 dB at the hot crossing's negative peak, where the NMOS cascode keeps 54 mV over Vdsat.
  The large NMOS cascodes (W = 120 um, L = 1 um) and input pair moved the folding pole down, and the
  buffer's phase margin fell from 81 to 62 degrees at tt. The crossing's peak needs more than channel length,
  because its NMOS stack has 136 mV over its two Vdsat to share.
- Gain-boosted NMOS cascodes. A booster per side (a regular-threshold PMOS pair, so its tail sits above the
  cascode gate, an NMOS mirror load, 2.5 uA) holds each folding node at fr, the folding level of the CMFB
  reference branch. The first cut kept the large NMOS devices of the attempt above by mistake, and its
  booster crossed over near 36 MHz, under the buffer's own crossover: phase margin 52 degrees. A faster
  booster (10 uA) made it 40 degrees. A 0.5 pF gate capacitor puts the booster's crossover near 5 MHz, which
  gave 56 degrees, and a run with the boosters disconnected (59 degrees) showed that the remaining loss came
  from the large NMOS devices, not from the boosters.
- Final design. The NMOS side goes back to its first short-channel sizes, with the boosters on its cascodes,
  the PMOS sources at L = 1.2 um and their cascodes at L = 1 um, and the vcp diode longer (L = 2 um), so the
  PMOS sources sit 0.4 to 0.6 V under vdd, clear of triode at the peaks. The study deck gives 72.5, 71.1 and
  71.1 dB at zero output at tt, ss and ff (71.8, 70.7 and 69.6 dB at the peaks), and 67.7 and 61.9 dB at the
  hot crossing. The loop bench gives 81 degrees of buffer margin at tt and 88 degrees in the booster loops.
  The figures of the drawn amplifier are in the datasheet.
- The planted fault ``ota_vcn_diode_wide`` (the vcn diode 5 um wide) left the model's gain inside its window
  once the cascodes were boosted: the amplifier keeps about 57 dB with it at tt in the study deck. The fault
  now targets the new row ``ota_gain``, which it would fail by 9 dB on the schematic. Once rt_ota was drawn,
  its patch no longer reaches any filter run, because they simulate the extraction: a loop run at tt with
  the patch applied read 72.19 dB, as without it.
- The fault now draws the diode at L = 0.6 um instead of 1.5 um, in layout/rt_ota.py and in the schematic
  alike, so LVS still passes. A 5 um diode was tried first in the drawing, and broke the bias routes, which
  the script places from the unit's height. The fault is planted in rt_ota's own configuration, where a
  zero-output gain row on the block bench (``gain``, at least 66 dB) catches it. ``signoff run
  signoff/rt_ota.toml`` on a copy with the patch read 64.95, 65.40 and 62.34 dB at tt, ss and ff on the
  two-finger drawing, against 72.17, 70.86 and 70.60 dB without it, and 65.48, 66.03 and 62.77 dB on the
  one-finger drawing, where ss no longer fails. A loop bench rerun at three corners was the costliest fault
  in CI.

Loop bench operating point
--------------------------

- The loop bench imposed the clocked copy's stored CMFB voltage on both amplifiers. At 72 dB the buffer's
  output common mode in the resets came out 9 mV from vcm, and at the hot crossing a first secant search
  ran it 365 mV away. In a reset the buffer's outputs are shorted and its inputs held at vcm, so its output
  common mode has no DC path, and a change of 0.2 uV at the sink gates moved it by 11.5 mV. Operating points
  there fell on one of two values, whatever the step or the tolerances (reltol down to 1e-9). The buffer's
  1 GH DC path now stays in for every configuration, which holds the outputs at vcm in a reset, and the
  search nulls the error plus 10 MOhm times the path's common-mode current. Every configuration now ends
  within 0.1 mV at tt.
- ngspice's control language substitutes no ``{$var}`` inside an ``if`` condition and has no ``sgn``; the
  first searches stalled on both. The search keeps its state in plainly named vectors.
- A drawn amplifier keeps its net names and loses its device names, so the headroom and gate-capacitance
  probes now read copies of the devices, held at the originals' terminal voltages by controlled sources.

Earlier run records
-------------------

These notes stood in the README up to commit 4e53ef0, before rt_ota and rt_sampler were drawn. Their figures
are from the schematic amplifier of that landing (about 50 dB of open-loop gain) and the first drawing of the
array.

- CI wall time. The ``bash .ci/run`` of the tables above (97e5909) took 2459 s, over the 30-minute aim. Its first
  eight filter runs took 982 to 1132 s each, against 513 to 537 s for the same runs of 6de6f9e, with no other
  work of ours on the machine, so the machine ran at about half speed for its first 18 minutes. The run of
  6de6f9e, whose benches differ only in the flow's thread count (2 against 4) and in running the array's
  configuration after the filter's, took 1836 s, 36 s over the aim. Summed over their runs as wall time with
  eight runs sharing the cores, its benches took: filter 138.0 minutes (552 s a run on average, 573 s at the
  longest), model 10.6 minutes (3 runs), phases 7.4, loop 5.8, flow 1.8, and startup, noise, switch and logic
  under half a minute each. The planted faults ran after the rows, the model fault for 238 s. The run of
  d2f0b1c took 1971 s (filter runs 609 s on average). The longest chain is the hot crossing's filter run,
  which its row queues after every row of the locked file, then the model fault. On 2 cores CI would take
  roughly 85 minutes; that case was not run.
- Filter run cost. The filter bench runs at reltol 1e-4 with trtol = xtrtol = 10 and a TMAX of 10 ns in fast
  mode and 20 ns in low-power mode. On the netlist of the earlier landing this took a tt run from 919 s to 475 s
  in fast mode and from 1149 s to 476 s in lp, and agreed with a reltol 1e-5 run of the same netlist within
  0.0001 dB in gain and 0.06 dB at fs/3 and in fir_error, with THD 0.3 dB apart in fast mode and 1.2 dB apart
  in lp (both under -87 dBc there). doc/design_notes.rst has the whole record with timepoints and rejected
  steps. On this landing's netlist with the schematic array, ``signoff sim signoff/rotatingtap.toml filter
  --corner tt --at lp=0 --at vdd=1.8 --at temp=27 --samples 0 --schematic`` took 449 s.
- ``make filter-tt``, run in a fresh clone of commit 322c181 with an empty HOME, built the sequencer library and
  the array GDS and made one fast-mode filter run at tt in 667 s of wall time, with seven other filter runs
  sharing the 8 cores (ngspice 653 s). It printed -0.603 dB at fs/20, THD -82.7 dBc, 74.6 dB at fs/3 and
  fir_error -38.8 dB on the extracted array. The datasheet plots come from that run.
- Drawn array. ``signoff run signoff/rt_array.toml`` passes DRC (KLayout and Magic), LVS and its rows. The
  extraction keeps every unit its own device (no m or mult), and the centroid bench checks that count against
  the GDS trace. The two halves are half-turn images of each other, so every P parasitic equals its N mirror.
  A first drawing whose halves differed by up to 20% made the loop bench's differential injection fail
  (doc/design_notes.rst, Amplifier), and the loop bench now measures each differential loop with the
  common-mode loop held open.
- Crossings. ``make -j8 crossings`` ran every short bench and the filter in both modes at the five crossings,
  and at both ends of the input common mode at the two hot low-supply points, on the redrawn array
  (doc/crossings.rst). Every row that holds at every corner was met there, with start-up ramps that began
  with the core running (Bias). The least THD is -65.0 dBc at ff,
  105 C, 1.62 V in fast mode, where the gain is -0.704 dB.
- Noise. The noise bench reads the tap and Cf capacitances and the Cf-top parasitic of the array in its own
  netlist by an .ac measurement. With the extracted array at tt it gives 270.99 uVrms in the CI run of 892f258 (the Cf-top parasitic is
  45.1 fF, against the 18 fF wire estimate of the schematic). At the hot crossings it reads 296 to 328 uVrms
  (``make -j8 crossings``, doc/crossings.rst), and 344 uVrms at the ff corner on the schematic array, where the
  specification sets no noise limit.
- Model. rt_filter_model takes the buffer's and the integrator's open-loop gain at zero output and at the
  0.4 V peaks, their crossovers in the read and dump configurations, the capacitors and the noise terms
  from block runs of the model bench at each corner, and agrees with a 14-frame transistor record of the
  bench's own within 0.019 dB (ff). ``make model-sweep`` gives its full response and a THD of -74.3 dBc over a
  1024-sample record at tt (doc/model_sweep.rst); the transistors give -83.2 dBc over the filter bench's
  20-sample record at tt. We read the gap as the model's square law for 1/A overstating the distortion; it
  was not analysed further.
- Sequencer. The self-checking bench compares 96 outputs of the model with ideal parameters against the
  five-tap response within 1 uV and checks every enable in every half slot, the reset test finds no unknown
  output, and the routed block has no violation with 0.224 ns of setup slack (slow) and 0.208 ns of hold
  slack (fast) after a 5% derate.
- The measured supply power counts rt_filter's own supply. The sequencer runs in d_cosim and its power is
  not counted.

Filter run cost with the drawn amplifier and sampler
----------------------------------------------------

One tt fast-mode filter run, ``signoff sim ... filter --corner tt --at lp=0 --at vdd=1.8 --at temp=27
--samples 0``, on the tree of commit 287a017's parent with the boosted amplifier, once with the schematics of
rt_ota and rt_sampler (which had already lost their wire estimates to the drawing) and once with their
extractions (a copy of the configuration with their layout keys). Both ran at the same time, beside two loop
bench runs, on the 8-core machine.

========================  ================  ================
figure                    schematic         extracted
========================  ================  ================
ngspice wall time (s)     571               1156
accepted timepoints       80,833            81,863
rejected timepoints       33,476            34,995
matrix load time (s)      not read          806
gain at fs/20 (dB)        -0.500            -0.498
THD at fs/20 (dBc)        -93.4             -92.1
fir_error (dB)            -66.9             -62.7
========================  ================  ================

The step count barely moves, and the time per step doubles. The extraction keeps every finger its own device
(161 transistors in rt_ota against 55 in its schematic) and adds 338 wire capacitors a copy, and device
evaluation (matrix load) takes 70% of the run. Fewer, wider fingers in rt_ota's drawing are the next lever.

Loop bench cost
---------------

- In the CI run of d3ea5e8 the loop runs on the drawn amplifier ran past signoff's time-out for a bench run
  (the logs stop mid-analysis after about 25 minutes), so every loop row gave no value there. Each operating
  point of the extracted amplifier needs gmin stepping (about 2 s a point with eight runs sharing the cores),
  and a search to 0.1 mV often ran its 40 steps, because the operating points come out in steps of about
  0.1 mV. The search now stops at 0.5 mV, inside the 1 mV asked of it, and the bench has 60 minutes a run.
- The CI run of e7d83f4 finished every loop and model run within its 60 minutes and met every row on them,
  but the whole CI took longer than the 2 hours it is given, so it did not land. Its filter configuration
  alone took 5579 s, and the faults had not started.
- Every operating point of the loop bench failed ngspice's first Newton pass and went on to gmin stepping
  (514 of 514 analyses in a tt run, each AC sweep starting from its own operating point). ``option
  noopiter`` skips the first pass. In direct ngspice runs of one tt loop deck (the run.sp of ``signoff sim
  ... loop --corner tt``, two at a time, without signoff's one-thread start-up file), it took 1071 s of
  user time against 1347 s, and every printed figure
  agreed to its last digit (buffer margin 80.122 deg, gain 72.1898 dB). A third run with noopiter at
  reltol 1e-5 printed the same figures. The loop, noise and model decks now set it.
- A search that starts from the amplifier's last point needs 0 to 2 steps at tt, so a first step scaled by
  the last slope of the error was tried and dropped: the tt run still made 514 operating points.
- A loop run whose output common mode leaves the 10 mV window now stops there. The fault cmfb_point_offset
  ended in 141 s at tt instead of running the whole bench (``signoff sim ... loop --corner tt`` on a copy
  with its patch).

Filter run solver
-----------------

One tt fast-mode filter deck (the run.sp of the CI run of d3ea5e8, extracted rt_array, rt_ota and rt_sampler)
was run directly in ngspice three times, beside other runs and with ngspice's default threading: as it was,
with ``option klu``, and with Sparse 1.3 at reltol 1e-5. KLU took 8% less analysis time, and its figures lie
within the spread that the tighter tolerance shows. The filter bench now sets ``klu``.

========================  ==============  ==============  ==============
figure                    Sparse 1e-4     KLU 1e-4        Sparse 1e-5
========================  ==============  ==============  ==============
analysis time (s)         679             625             1441
accepted timepoints       81,865          81,860          184,788
gain at fs/20 (dB)        -0.4975         -0.4975         -0.4974
THD at fs/20 (dBc)        -92.09          -92.19          -91.74
fs/3 attenuation (dB)     71.85           71.87           71.84
fir_error (dB)            -62.66          -62.67          -62.46
power (mW)                0.9679          0.9679          0.9678
========================  ==============  ==============  ==============

The same deck with rt_ota's parallel fingers merged into one device each took 464 s, so about a third of
the run is the drawn amplifier's finger count.

rt_ota is now drawn from one-finger units (rt_ota layout, above). The old deck with Sparse and the new one
(one-finger rt_ota, KLU), run directly in ngspice at the same time on one thread each, took 690 s and 469 s
of analysis. In the CI run of e0b9acc the fifteen filter runs took 560 to 770 s each with every core busy,
where the CI run of d3ea5e8 took 1162 to 1478 s, and 2197 s at the hot crossing.

Short filter record
-------------------

The rows atten_fs3_lp, power_lp and atten_fs3_mismatch need neither THD nor fir_error, so their eleven filter
runs (lp at tt, ss and ff, and the eight mismatch samples) take record 1. It keeps the six fill frames, fits a
tone of known frequency and an offset to six fs/20 outputs (frames 6 to 11, one from each hold pair) and the
inputs one frame before them, switches the source to fs/3 between x[10] and x[11], and takes the six stopband
outputs of frames 16 to 21, whose delay line holds fs/3 alone. It runs 22 frames (137 clock periods) where
record 0 runs 38 (236). The attenuation is referred to the fitted gain, and the fold tones to the fitted
offset. The deck writes the record it ran as a column of its record, and filter_post fails when that column
differs from the run's ``record`` setting or when the record does not hold exactly that record's frames.

We first ran both records at reltol 1e-4 (``signoff sim ... filter --corner tt --at lp=L --at vdd=1.8 --at
temp=27 --at record=R --samples 0``, the four at once beside four other simulations on the 8-core machine,
extracted rt_array, rt_ota and rt_sampler, schematic elsewhere). The times are ngspice's analysis time, which
on this build is elapsed time.

=========================  ==========  ==========  ==========  ===figure                     fast, R=0   fast, R=1   lp, R=0     lp, R=1
=========================  ==========  ==========  ==========  ==========
gain at fs/20 (dB)         -0.49723    -0.49682    -0.50570    -0.50551
attenuation at fs/3 (dB)   72.147      72.413      78.396      78.507
power (mW)                 0.97102     0.97101     0.30045     0.30044
timepoints                 116,889     67,746      122,149     70,593
analysis time (s)          564         332         574         338
=========================  ==========  ==========  ==========  ==========

Record 1 took 59% of record 0, just inside the 60% asked of it. Its rows hold at least 26 dB of margin, so
we tried looser tolerances on the short record. The run.sp of each record-1 run above was run directly in
ngspice under ``/usr/bin/time``, on one thread, with only its reltol changed (user seconds; the reltol 1e-4
column is the signoff run above, in analysis seconds).

=========================  =========  =========  =========  =========
fast mode, record 1        1e-5       1e-4       3e-4       1e-3
=========================  =========  =========  =========  =========
gain at fs/20 (dB)         -0.49633   -0.49682   -0.49612   -0.49790
attenuation at fs/3 (dB)   72.407     72.413     72.528     72.048
power (mW)                 0.97097    0.97101    0.97105    0.97134
offset (mV)                -0.0147    -0.0006    -0.0124    -0.0042
fold to DC (dBc)           -88.7      -110.6     -93.7      -102.7
fold to fs/6 (dBc)         -110.2     -113.1     -101.8     -101.6
timepoints                 151,926    67,746     39,129     18,882
CPU or analysis time (s)   707        332        255        117
=========================  =========  =========  =========  =========

=========================  =========  =========  =========  =========
lp mode, record 1          1e-5       1e-4       3e-4       1e-3
=========================  =========  =========  =========  =========
gain at fs/20 (dB)         -0.50522   -0.50551   -0.50515   -0.50634
attenuation at fs/3 (dB)   78.491     78.507     78.328     78.136
power (mW)                 0.30043    0.30044    0.30045    0.30052
fold to DC (dBc)           -106.0     -112.6     -88.9      -82.5
fold to fs/6 (dBc)         -117.5     -112.0     -113.9     -100.5
timepoints                 156,110    70,593     42,137     21,546
CPU or analysis time (s)   730        338        269        130
=========================  =========  =========  =========  =========

At reltol 1e-3 the short record gives its gain within 0.002 dB, its attenuation within 0.4 dB and its power
within 0.04% of the reltol 1e-5 run, for a sixth of the CPU. The fold tones of a run without mismatch wander
between -82 and -113 dBc with the tolerance, tighter or looser, so fold figures below about -90 dBc are not
resolved by this record at any of these settings. The mismatch samples fold at -77 to -105 dBc. The same
deck's record 0 at reltol 1e-3 moved THD from -92.7 to -88.0 dBc and the buffer reset residual from 0.014
to 0.062 mV, so record 0 keeps reltol 1e-4 and the deck sets 1e-3 only for record 1.

As taken, both records of the same netlist ran at once under ``/usr/bin/time`` around ``signoff sim``
(extraction and post included), beside seven other simulations:

=========================  ==========  ==========  ==========  ==========
figure                     fast, R=0   fast, R=1   lp, R=0     lp, R=1
=========================  ==========  ==========  ==========  ==========
gain at fs/20 (dB)         -0.49723    -0.49790    -0.50570    -0.50634
attenuation at fs/3 (dB)   72.147      72.048      78.396      78.136
power (mW)                 0.97102     0.97134     0.30045     0.30052
THD at fs/20 (dBc)         -92.74      not given   -94.85      not given
timepoints                 116,889     18,882      122,149     21,546
CPU, user and system (s)   704         143         716         152
=========================  ==========  ==========  ==========  ==========

A record-1 run costs 20 to 21% of a record-0 run of the same netlist, its gain lies within 0.001 dB, its
attenuation within 0.3 dB and its power within 0.03% of record 0.

Loop bench run time
-------------------

A loop run spent its time in operating points. Each of the 12 phase configurations searches the CMFB control
voltage of one or both amplifiers with one ``op`` a step, and every AC sweep solves its own operating point, so
a tt run solved 513 of them, each by gmin stepping. We found three causes and removed them. The rows, the
printed figures, the 10 mV window, the 0.5 mV search stop and every solver option are as they were.

- The clocked copy stayed powered after its transient. Its start-up CMFB, an ideal loop through 1 TOhm, is
  hard for the DC solver. In one tt deck run directly in ngspice, an operating point after the transient took
  622 Newton iterations of gmin stepping with the copy powered and 97 without it (832 and 187 with lp = 1).
  The copy now has a supply of its own, set to zero once its CMFB point is read.
- The search handed the control voltage to ``alter`` through a ``$&`` substitution, which keeps six
  significant digits, 1 uV at 0.68 V. In every buffer reset a step of 1 uV moves the error by more than the
  stop, so each reset search ran all its 40 steps, 287 of the 513 operating points at tt. The same grid
  explains why the reset operating points fell on one of two values (Loop bench operating point, above). The
  control voltage now goes to ``alter`` as a vector. The first reset search of a run ends within 5 operating
  points and the later ones in one.
- The search loop was a ``dowhile``, so it stepped once even from a start already within the stop, and each
  search started from the amplifier's last point at whatever output. It is now a ``while`` loop, and each
  amplifier keeps its last point for the zero output and for each peak, which lie a few microvolts apart. The
  reference resistor is read at the first zero-output operating point instead of one of its own.

The before runs are of commit fe8e804, the after runs of this change, with ``signoff sim signoff/rotatingtap.toml
loop --corner tt --samples 0 -j 1`` and ``signoff sim signoff/rotatingtap.toml loop --corner ff --at vdd=1.62
--at temp=105 --at lp=0 --samples 0 -j 1``, each in its own output folder, on extracted rt_ota, rt_sampler and
rt_array with schematics elsewhere. The tt command runs three points, since the margin rows ask for lp = 0 and
1 and the hot rows' 105 C and 1.62 V move to tt with ``--corner tt``. CPU seconds are the ngspice process's user
and system time, read once a second. An operating point is one gmin-stepping note in the run's log, counting
those of the transient and of every AC sweep.

==============================  ==============  ==============  ================  ================
run                             CPU s before    CPU s after     points before     points after
==============================  ==============  ==============  ================  ================
tt, lp = 0                      498             79              513               204
tt, lp = 1                      301             112             513               205
tt, 105 C, 1.62 V, lp = 0       428             55              514               208
ff, 105 C, 1.62 V, lp = 0       554             94              554               221
==============================  ==============  ==============  ================  ================

The machine was shared with other work, its load average rising from 1 to 10 during the before runs and lying
between 4.5 and 7.5 during the after runs, so the ratios are rough. The lp = 1 point gains least, because its
transient is four times longer and its operating points take about twice the iterations. Its two decks, run
directly in ngspice side by side, took 402 s and 294,087 Newton iterations before and 123 s and 76,564
iterations after, a ratio of 31%.

Every figure that the bench prints came out under the same names and in the same order, 214 values a run. The
table gives the summary figures that the rows read.

========================  ============  ============  ============  ============
figure                    tt before     tt after      hot before    hot after
========================  ============  ============  ============  ============
buffer_pm_deg             79.634        79.637        79.221        79.228
buffer_cm_pm_deg          70.354        70.354        71.822        71.822
integrator_pm_deg         85.650        85.650        85.473        85.473
integrator_cm_pm_deg      85.628        85.629        85.614        85.615
booster_pm_deg            87.912        87.912        89.088        89.088
ota_gain_db               72.690        72.690        67.613        67.616
ota_gain_peak_db          72.014        72.013        61.930        61.933
dc_gain_db                69.146        69.146        66.501        66.502
gbw_mhz                   34.970        34.970        40.656        40.656
tail_room_mv              648.00        648.00        637.69        637.71
sink_room_mv              51.63         51.63         49.59         49.59
cascode_room_mv           180.91        180.83        54.64         54.80
source_room_mv            188.98        188.98        99.42         99.83
ota_idd_ua                245.87        245.87        344.52        344.53
========================  ============  ============  ============  ============

The tt columns are at lp = 0 and the hot columns at ff, 105 C and 1.62 V. Over all four points, the phase
margins of every configuration moved by at most 0.008 degree, the gains by at most 0.011 dB and the
crossovers by at most 0.003 MHz. The output common modes, CMFB errors and headroom figures moved by at most
0.58 mV, which a 0.5 mV stop on either side of vcm allows, and the search distances by at most 2 uV.
No row changed its verdict.

The planted fault cmfb_point_offset was rewritten for the new lines and plants the same 50 mV. Applied to a copy
of the tree, ``signoff sim ... loop --corner tt`` stopped every point at the first configuration, with the
output common mode about 0.5 V from vcm, and buffer_pm gave no value.

The noise and model benches run the loop bench's search as their own, so the vector ``alter`` and the ``while``
loop reach them as well. The switched-off copy and the starting points kept for each output are the loop
bench's alone. We ran ``signoff sim signoff/rotatingtap.toml noise --corner tt --samples 0 -j 1``, and the same
for model, once on a copy of the tree of fe8e804 and once on this change. The noise bench gave 289.22 uVrms
both times, and every term agreed to its printed digits but the integrator's output term (200.52 against
200.53 uVrms). Its configuration deck solved 36 operating points instead of 45. The model bench gave a model
gain of -0.50492 dB and a model error of 0.007443 dB both times. Its amplifier gains moved by at most 0.01%
and its crossovers by 0.001 MHz, and its configuration deck solved 93 operating points instead of 121.

Model and phases bench cost
---------------------------

We cut the model and phases benches to what their rows and the model's parameters need. Every run below is
``signoff sim signoff/rotatingtap.toml BENCH --corner C --samples 0 -j 1`` with its own ``--out`` folder,
named below, on the 8-core machine while other runs of ours shared it. The runs before the cut are of commit
fe8e804, those after it of commits 9660fea (model) and 0bf57c1 (phases). CPU seconds are the user and system
time of the whole command from /usr/bin/time, which includes signoff's extraction of the drawn cells and the
model bench's Icarus run. The load average moved between about 2 and 9 from run to run, and one Newton
iteration cost up to 25% more in a loaded run, so the iteration and analysis counts are the steadier
measure of what was cut.

The model figures come from the model bench on the extracted rt_ota, rt_sampler and rt_array, with the
schematics of rt_bias, rt_holdbank, rt_taps and rt_phases, as the configuration lists them. At tt before the
cut (build/model_before_tt) the 14-frame transistor record took 188 s of ngspice analysis out of 306 s, the
gain deck about 77 s of wall time and the noise deck 36 s.

- The noise deck and the gain deck each ran the clocked copy's transient and, in every read and dump, the
  CMFB search and an operating point. The bench now runs one deck, the noise bench's, with the gain section
  of benches/model_configs.sp put in after each configuration's noise. The noise bench's own deck is
  unchanged, and the noise bench printed the same figures before and after at tt (out_uvrms 289.22,
  build/noise_before_tt in the scratch worktree of fe8e804 and build/noise_after_tt). Each search still starts from the last
  zero-output point, so the noise figures are those of the noise bench.
- Each AC analysis solves its own operating point, so the op that stood before each AC analysis at the
  output peaks (20 a run) is gone.
- The two decks made 166 analyses and the one deck makes 115. Run side by side in plain ngspice on one
  thread each, on the decks that the tt runs wrote (build/exp/blocks_before and build/exp/blocks_after), the
  two old decks took 136.5 s of CPU and the new one 87.6 s.
- The transistor record stops a quarter period after its last frame's edge instead of a whole period.
- The record keeps its 14 frames. The sequencer's valid needs six fill frames and the fit takes eight
  outputs, so no frame goes unused. No solver, tolerance or time-step
  option changed, so no reltol 1e-5 run was needed.

======  ============  ============  ==================  ==================  ============
corner  CPU before    CPU after     record iterations   record iterations   analyses of
        (s)           (s)           before              after               block decks
======  ============  ============  ==================  ==================  ============
tt      306.1         334.6         173,885             172,876             166 / 115
ss      519.7         456.5         175,803             174,738             166 / 115
ff      500.6         439.0         169,203             168,183             166 / 115
======  ============  ============  ==================  ==================  ============

The tt run after the cut (build/model_after_tt) ran at a load average of 8 to 9, against 2 to 5 for the run
before it, and its record alone took 233.6 s of analysis against 187.8 s for 0.6% fewer iterations. The ss
and ff runs before the cut ran in a scratch worktree of fe8e804, and their folders now stand as
build/model_before_ss and build/model_before_ff. Those after it are build/model_after_ss and
build/model_after_ff.

Every figure that the bench prints is the same before and after at tt and ff to its last digit. At ss
buffer_gain read 3537.96 against 3537.93 and integrator_gain 3691.79 against 3691.76, where the searches
end a few microvolts apart. All else is equal.

======  ==============  ==============  ==================  ===================
corner  model_gain_db   gain_error_db   transistor_gain_db  integrator
                                                            crossover (MHz)
======  ==============  ==============  ==================  ===================
tt      -0.504925       0.007443        -0.497482           21.825
ss      -0.507937       0.021969        -0.485968           17.283
ff      -0.505216       0.000043        -0.505173           27.131
======  ==============  ==============  ==================  ===================

The phases bench ran before the cut as build/phases_before_tt, build/phases_before_ss and, in the scratch
worktree of fe8e804, build/phases_before_ff, and after it as build/phases_after_tt, _ss and _ff.

- The gaps and leads repeat from frame to frame. Split into its six frames, the tt record before the cut
  gives gap_rise from 3.8505 to 3.8511 ns and lead_phi1 from 1.0836 to 1.0838 ns, and the ss record
  likewise within 1 ps. The deck holds lp at 0, so there is no mode change to reach.
- The post reads every control and fails on one that never switches. Each of the six samp_top gates switches
  once in six frames, samp_top0 last, in slot 5 of the sixth frame, so the run keeps its six frames. It now
  stops in the middle of the phi2 after that slot, at 39.25 clock periods instead of 40.25, which leaves
  every figure of the tt record unchanged to 0.1 ps.
- In the tt record, 81% of the accepted timepoints lie at the edges in steps under 0.1 ns, and 16% in the
  quiet stretches at the 1 ns TMAX. TMAX is now 5 ns, and TSTEP stays at 0.02 ns.
- A run of one frame would give the same gaps and leads in about a quarter of the clock periods, but it
  would leave five of the six sampling gates unread, so it was not taken.

The TMAX change was checked by plain ngspice runs of the tt run.sp on one thread each, beside other runs
(build/exp): the deck as it was at reltol 1e-5, and the cut deck with TMAX 5 ns and 2 ns at reltol 1e-4.
Figures are in ns, read with more digits than the post prints.

=====================  ==============  ==============  ==============  ==============
figure                 1 ns, 1e-4      1 ns, 1e-5      5 ns, 1e-4      2 ns, 1e-4
=====================  ==============  ==============  ==============  ==============
stop (clock periods)   40.25           40.25           39.25           39.25
accepted timepoints    35,391          69,380          30,124          31,738
analysis time (s)      209.1           419.4           198.1           207.8
gap_rise               3.8505          3.8512          3.8504          3.8504
gap_fall               3.8766          3.8776          3.8766          3.8767
lead_phi1              1.0836          1.0836          1.0836          1.0836
lead_phi2              1.1660          1.1659          1.1660          1.1659
bus_gap                5.8127          5.8216          5.8135          5.8134
=====================  ==============  ==============  ==============  ==============

The 5 ns deck lies within 1 ps of the reltol 1e-5 run in every gap and lead and 8 ps in the bus gap, as
close as the 1 ns deck. Up to 39.25 periods it took 30,123 accepted timepoints against 34,495 for the 1 ns
deck, 13% fewer. Over whole runs the iterations fell by 7 to 8%, and the CPU seconds moved within the spread of the
machine's load.

======  ============  ============  ============  ============  ==============  ==============
corner  CPU before    CPU after     iterations    iterations    gap_ns before   lead_ns before
        (s)           (s)           before        after         / after         / after
======  ============  ============  ============  ============  ==============  ==============
tt      217.0         216.6         157,312       145,065       3.85 / 3.85     1.084 / 1.084
ss      213.1         214.1         164,454       152,502       5.567 / 5.567   1.611 / 1.610
ff      229.8         201.5         155,904       143,120       3.171 / 3.171   0.8799 / 0.8799
======  ============  ============  ============  ============  ==============  ==============

Most of a phases run is matrix load (146 of 209 s of analysis at tt before the cut). We did not try lighter
loads, because the deck keeps the switch cells themselves as loads on purpose.

Planted model fault
-------------------

The fault ``integrator_mirror_narrow`` draws the four mirror units of rt_bias that sink the integrator's
bias ib2 2 um wide instead of 20 um, a slip in a cell that is still a schematic. Its entry in
signoff/rotatingtap.toml expects model_gain to fail, whose row stands at tt only, so the fault costs one
model run. We checked it with ``signoff sim signoff/rotatingtap.toml model --corner tt --samples 0 -j 1`` in a
scratch worktree of commit 0bf57c1 with the patch applied and ``make all`` run there (its run folder now
stands as build/model_fault_tt), against build/model_after_tt without it.

========================  ==============  ==============
figure                    without         with
========================  ==============  ==============
integrator_gain           4230.78         1652.49
integrator_crossover_mhz  21.825          2.680
integrator_residual       1.885e-05       0.2629
model_gain_db             -0.504925       -3.159075
transistor_gain_db        -0.497482       -1.327349
gain_error_db             0.007443        1.831725
========================  ==============  ==============

model_gain_db leaves the specification's -0.75 to -0.25 dB by 2.4 dB, and model_agreement fails with it.
A first slip, the integrator's three switched mirror units gated by lp instead of fast, read -0.785 dB on
fe8e804 (crossover 6.933 MHz, settling share 0.0316, transistors -0.501 dB). That is only 0.035 dB outside
the window, so it was not taken.

While this was built, ``signoff run signoff/rotatingtap.toml --only faults -j 1`` was stopped before it
reached this fault, since it began a clean run of every row. The CI run of e944a7b then reported the fault
caught by spec:model_gain at -3.159073 dB at tt, in a 315 s rerun of the model bench.

Crossings on the drawn amplifier
--------------------------------

``make crossings`` had last run on the unboosted schematic amplifier. We ran it again on the boosted, drawn
rt_ota and the drawn rt_sampler, three simulations at a time, in a clone of its own: the fourteen filter runs
(``make -j3 crossings-filter``, full record) on commit 31aa405, and the short benches (``make -j3
crossings-short``) on commit 69c80f3, which carries the cut loop, model and phases benches. Between the two
commits the filter deck changed only in the short record's tolerance, which record 0 does not use, and no cell
changed. The figures come from the extractions of rt_array, rt_ota and rt_sampler and the schematics of the
other blocks.

- Every row that holds at every corner was met at every crossing, with start-up ramps that began with the
  core running (Bias). The least margins are THD at -79.3 dBc and
  the cascode room at 54.8 mV, both at ff, 105 C, 1.62 V, and fir_error at -56.3 dB at ff, 105 C, 1.98 V.
- The fast-mode filter with the input common mode 50 mV off at either end keeps its gain within 0.001 dB and
  its THD within 0.6 dB of the centred input at both hot low-supply crossings.
- The output noise estimate lies over the 300 uVrms that the specification sets at tt at three hot
  crossings: 352.7 uVrms at ff, 105 C, 1.62 V, 318.1 at ss, 105 C, 1.62 V and 321.5 at ff, 105 C, 1.98 V.
  The noise bench at the sign-off corners gives 240.9 uVrms at ss and 346.5 at ff (``signoff sim
  signoff/rotatingtap.toml noise --corner C --samples 0`` on commit b31010c), against 289.2 at tt. The kT/C
  terms and the amplifiers' thermal noise grow with temperature, and no limit stands there, so no row was
  added. Lowering the hot-corner noise is a design step of its own.
- The open-loop gain stretch rows (70 and 64 dB) are missed at ff, 105 C, 1.62 V (67.6 and 61.9 dB), as in
  CI, and gate nothing.

Short record offset in the mismatch samples
-------------------------------------------

In the CI run of e944a7b the mismatch samples, now on the short record, read their fs/3 fold to DC at -63.0 to
-82.1 dBc, where the full records of the CI run of e0b9acc read -87.6 to -105.0 dBc over the same samples.
The DC fold is the stopband's mean less the offset, and the short record takes the offset from its six-output
fit. Over 108 degrees of the fs/20 cycle the offset and the cosine term are nearly alike, so the hold pairs'
own offsets, which leave residuals of 10 to 30 uV on the fit in samples 4 and 6, move the fitted offset by
about 0.25 to 0.3 mV (sample 4: 9.903 mV fitted, 10.154 mV stopband mean). The gain moves by far less
(-0.493 to -0.503 dB over the samples), and the fs/6 fold and the attenuation do not use the offset. The
fix is an offset reference that spans whole rotations of the six pairs, for example twelve fitted outputs,
which costs six frames a run. It is not taken yet and stands in ``signoff/pending``, and the datasheet gives
the DC fold of the short record with this caveat.

CI budget
---------

The fresh-clone CI run of e944a7b (``bash .ci/run`` with an empty HOME and CI=true under ``/usr/bin/time``,
8 cores) ended with exit 0 and every configuration at SIGNOFF PASS in 30 min 30 s and 156.5 CPU minutes
(9,387 s of user and system time), against 30 minutes and 150 CPU minutes. The cuts taken for it were the
short record at reltol 1e-3 on eleven filter runs, the loop bench's operating points and the model and
phases benches' repeated work (each above). The run logs give:

================================================  ======  ====================  =====================
bench                                             runs    each                  together
================================================  ======  ====================  =====================
filter, full record (tt, ss, ff, hot crossing)    4       827 to 948 s          59.3 min
filter, short record (lp and mismatch samples)    11      149 to 195 s          31.1 min
loop                                              7       83 to 269 s           16.3 min
phases                                            3       236 to 280 s          12.8 min
model, two processes a run                        3       364 to 386 s (wall)   18.8 min (wall)
noise, startup, switch, logic, flow               9       1 to 127 s            4.0 min
faults                                            4       3 to 315 s (wall)     316 s (wall)
================================================  ======  ====================  =====================

Deck times are ngspice's elapsed time, about the CPU time with every core busy. The four full-record filter
runs are 38% of the CPU, each 827 to 948 s with eight runs sharing the cores against 704 s of CPU with fewer.
The wall time is set by the hot-crossing filter run, which signoff queued after every run of the locked rows
and after the loop, noise, startup and logic runs, so it started 11 min 30 s in and ended 25 min 15 s in,
and by the faults that ran after it for 5 min 15 s. Both aims are missed by 2 to 4%, and the miss stands in
``signoff/pending``. The next levers, in order of their share: the model bench's 14-frame transistor record
(reltol 1e-4), the clocked amplifier copy that the noise and model decks keep powered after its transient,
and the phases bench's six frames.

The fresh-clone CI run of c903a01, with the startup bench's fourth case and its three runs at -40 C and
1.98 V added, took 24 min 23 s and 130.8 CPU minutes (7,850 s) on 8 cores, exit 0, every configuration at
SIGNOFF PASS. Its tt fast-mode filter run took 692 s of analysis time against 948 s in the run of e944a7b,
27% less on the same deck but for the rt_bias change, so the aims are met here by the machine's speed rather
than by a cut.

Crossings after the start-up fix
--------------------------------

``make -j7 crossings`` ran again on commit 404fdf5, in a clone of its own: the five short-bench runs and the
fourteen full-record filter runs, 35 min of wall time and 13,206 s of user and system time on 8 cores, with
the extracted rt_array, rt_ota and rt_sampler and the other blocks as schematics. doc/crossings.rst is
written from it. The startup bench, now started from zero, gives 9.01 us at ss, -40 C,
1.98 V, 9.84 at ff, 105 C, 1.62 V, 10.59 at ss, 105 C, 1.62 V, 10.63 at ss, -40 C, 1.62 V with low passives
and 8.47 at ff, 105 C, 1.98 V with high passives. Every row that holds at every corner is met at every
crossing. The other figures moved by at most 0.17 dB in THD (-95.05 against -94.88 dBc at ss, -40 C,
1.62 V, low passives), 0.1 dB in fs/3 attenuation and 0.01 dB in fir_error. The noise estimate repeats to
the printed digit, and the loop figures move only in their last printed digit (cascode room 289.925 against
289.926 mV at ss, -40 C, 1.98 V). The runs that ended with exit status 1 did so on rows that bind at tt alone (noise, and the
power rows, which the crossing runs take at lp = 0) and on the open-loop gain stretch rows at ff, 105 C,
1.62 V.
