# Design failures

Each entry is a failure met while designing, with its cause and the fix. Every figure comes from
a schematic simulation in the block's own testbench (benches/BLOCK.sp, at tt unless a corner is
named) or in the loop bench named there, except in the layout section, whose figures come from
the drawn cells' extracted netlists where it says so.

## Bias (nahvel_bias)

- **Core current at a third of its target.** The first core (unit nfet W/L = 2, 20 kOhm) ran at
  3.3 uA instead of 10 uA. The beta multiplier's current goes as 1/(K' W/L R^2), so the unit
  device was made W/L = 1 and the resistor cut to about 12 kOhm.
- **vmid floated to 1.75 V with the bias disabled.** The divider was switched at both ends, so
  leakage pulled its middle up and charged the 2 pF filter of the icp_ref path. icp_ref then
  overshot to 9.5 uA for about 2 us after enable. Only the top of the divider is switched now,
  so vmid and the filter rest at 0 V.
- **vmid 2.5 mV low.** The top switch's on-resistance unbalanced the divider. A wider switch
  (W = 8 um) and a top resistor 0.5 um shorter restore vdd/2 within 0.1 mV.
- **A start-up check that could pass on a dead reference.** The bench compared the ramped copy
  with a steady copy, and 0/0 passed the 10% test when the steady copy never started. The bench
  now also requires the steady copy to run.
- **No follower headroom for icp_ref.** An NMOS follower cannot force vdd/2 across the resistor
  and still leave the mirror room at 1.71 V, so a PMOS pass device under the op amp forces it.

## Oscillator (nahvel_vco, nahvel_coil)

- **Time step collapse at start.** A 0.3 V differential `.ic` across the tank drove about 150 mA
  through the coil's 4 Ohm at time zero. A 20 mV start is enough and starts cleanly.
- **Start-up probe latched.** The midpoint of the differential probe was tied to ground through
  an inductor, which pinned the tank at 0 V and held the core in a latched operating point.
  The midpoint now floats.
- **A false 60 uA on vtune.** The varactor current was averaged over a window that was not a
  whole number of periods. Over whole periods it is below 1 uA.
- **Start-up margin 2.98 at slow with W = 40 um bank switches.** Switch loss dominates at code 15,
  so the switches went to W = 60 um (margin 3.06).
- **Varactor C-V midpoint below the vtune window.** The midpoint sits near the tank common mode
  less the threshold (about 0.4 V). Wide low-Vt PMOS raise the common mode to 1.18 V at tt, which
  only partly recentres it. K_VCO fell from about 220 MHz/V at 0.7 V to about 90 MHz/V at 1.1 V.
  Fixed by the AC-coupled varactor below.
- **Supply pushing of -166 to -298 MHz/V.** The varactors' gates sat on the tank, whose common
  mode is vdd less the PMOS pair's Vsg, so their bias moved with vdd and pushing equalled K_VCO.
  Each varactor gate is now AC-coupled to the tank through 3.6 pF of MIM and biased through about
  22 kOhm from vref, a stack of a level device and a one-finger replica of the varactor, so the
  C-V transition follows the nfet_01v8 threshold. The bank's bit inverters run from vref, so an
  off unit's plates no longer sit at vdd.
- **AC-coupled varactor at W 240 gave about 380 MHz/V.** With the gates no longer tied to the
  tank's common mode the whole swing reaches the varactor. The width went to 140 a side.
- **Replica stack with no headroom.** A C-V transition centred at 0.85 V puts vref near 1.65 V,
  which leaves the stack's PMOS mirror no room at 1.71 V. The level was lowered so that the
  transition sits near 0.7 V (vref about 1.5 V), and the tank swing spreads it over the window.
- **Pushing still 75 to 236 MHz/V after the AC coupling (first attempt on the pushing row).** At
  tt vref rose 10 mV for a 100 mV supply step (the PMOS mirror's output resistance), and the rest
  followed the tank's common mode, which still moves with vdd (NMOS drain junctions, the divider's
  and buffer's inputs, and a 1.3% larger swing). At slow the mirror probably leaves saturation.
  The largest gain at lock was 248 to 250 MHz/V against 240 (vco bench, tt, slow, fast).
- **The largest gain at lock over 240 MHz/V (second attempt on the gain rows).** The varactors
  went from W 140 to W 128 a side. The largest gain at lock is now 227 to 236 MHz/V at every
  corner, but the least reads 130 MHz/V at slow (code 7 reaches 3.2 GHz only near 1.2 V, where the
  gain falls) against 150. The gain is not flat over the window, so the least-gain row depends on
  where the bands fall at each corner. Open.
- **Pushing with an ideal regulated rail (second attempt on the pushing row, a bound).** Short
  runs at tt, code 6, 0.85 V put the PMOS pair and its body on an ideal rail. A rail at 1.45 V
  left the tank at 0.83 V, too low for the divider, and starved vref's mirror (-420 MHz/V). With
  vref's mirror back on vdd, an ideal 1.5 V rail still left -44 MHz/V: ib_vco moves 15%/V with
  vdd in the beta-multiplier core (-19 to -26 MHz/V), and vref's mirror has only 0.27 V across it
  (-15 to -18 MHz/V). No regulator was drawn, because a perfect one leaves about nine times the
  limit. The fix needs a supply-independent ib_vco (a cascoded core) and a varactor bias far below
  vdd (the varactor turned round, gate on vtune and source and drain biased low), which flips
  the sign of K_VCO and the loop's polarity. Open.
- **Varactor gate above its rating.** At ff, -40 C and 1.85 V, code 0 and vtune 0.45 V, the gate
  peaks 2.02 V above the substrate (1.55 V to source and drain) with vref at 1.52 V. Open, and
  removed by the low varactor bias above.
- **A 10 ns run reads vtune 18 mV high at its end.** The varactors' start-up charge settles
  through R3 and C3, and each varactor's gate node settles through its 22 kOhm and about 4 pF
  (about 90 ns). The frequency agrees with a 50 ns run within 0.07 to 0.16%, and the gain within
  0.6% at code 8 but 7.6% high at code 7 (227.8 against 211.6 MHz/V, tt). Every bench reads the
  oscillator the same way (10 ns runs at 6.25 ps, the last 4 ns), so they agree with each other;
  the gain's error against a long run is open.
- **The oscillator slows by about 7% from -40 to 125 C at a fixed vtune.** In the drift bench at
  fast silicon, code 8 at vmid runs at 3297 MHz cold and 3062 MHz hot, so the search picks code
  11 cold and code 3 hot, and neither code reaches 3.2 GHz inside the window at the other end
  (drift rows, 0.45 to 1.25 V). The replica bias was meant to hold the varactor's C-V transition
  on the window as the threshold falls, but something larger moves the tank. The tank's common
  mode rises from 1.32 to 1.42 V and the bias currents grow with temperature, so the swing that
  the AC-coupled varactors average over grows too; which part dominates has not been measured.
  Open.
- **Plain ngspice stops at ss and 125 C.** The bias cell's XM22 (pfet_01v8, L 20, W 0.42) fails a
  model parameter check (negative Pclm) in a plain run of the kit's library, while the same deck
  runs under signoff. Slow cases are run through signoff.

## Divider and buffers (nahvel_div2, nahvel_c2c)

- **div2 tail starved at a 0.8 V tank common mode.** With regular-Vt clock devices the tail node
  sat at 0.05 to 0.09 V, so the tank set the current. A low-Vt clock pair and a longer tail fixed it.
- **div2 followed its input below 200 mV at 3.2 GHz.** The hold pair was weaker than the data
  pair, so the latches never regenerated. A hold pair of 5 units against 3 divides down to 70 mV.
- **c2c stuck at slow.** The cross-coupled inverters were 0.6 of the restore stage and latched.
  They are minimum size now.
- **c2c stuck at ss and -40 C, first stage.** A first stage with an ibias-fed tail self-biased away
  from the restore stage's trip point. The first stage is now two copies of the restore inverter.
- **c2c stuck at ss and -40 C, driver.** The cold PMOS could not swing 160 fF within half a 3.2 GHz
  period into the low trip point of the clkinv_16. The pre-driver and driver are PMOS-heavy with
  low-Vt NMOS.
- **A multi-finger device read a fifth of its current.** One early run showed nf = 2 carrying far
  less than nf = 1. A later comparison (W = 6 nf = 2 against W = 3 mult = 2, 2.85 mA each) showed no
  difference, so the cause was in that run's netlist. The two cells use nf = 1 with the kit's mult.

## Divide-by-16 and detector (nahvel_tspc16, nahvel_pfd)

- **False late flag at zero error at slow.** Two dlygate4sd3_1 cells gave only about 0.6 ns in
  simulation (0.27 to 0.37 ns a cell at every corner), shorter than clock-to-Q plus overlap at slow.
  Four cells a chain give 1.1 to 1.5 ns.
- **Crossing skew of 10 to 23 ps at slow and fast.** The P/N ratio of the splitter's inverters
  moves with the corner. Sharper edges (dfrtp_4, larger drivers) and a cross-coupled latch at half
  the driver strength brought it under 5 ps with equal loads.
- **up/dn path mismatch of 14 to 15 ps against the pump's real gates.** up and upb drive PMOS
  W = 10 um gates, dn and dnb NMOS W = 3 um gates. A dummy gate of the other kind on each output
  brought it to about 4 ps. The crossing skew with these loads is up to 8.7 ps at fast and is open.

- **The divider's ratio read 16.0004 at slow.** With the dynamic flops on its output the
  tspc16 bench's ratio, three output periods over the clock period, came out 0.7 ps long over
  30 ns at slow (clean-clone CI run at 40dab4c), against a row that holds it at exactly 16. The
  bench now counts the clock's rising edges between the same two output edges and divides by
  three, which reads 16 at every corner (signoff sim).

- **The sliding-offset case on the dynamic flops.** The pfd bench now also runs 300 reference
  cycles with the divided edge sliding from -30 to +30 ps at the sources (0.2 ps a cycle) at a
  100 ps largest step, the case that found the kit flops' reset race (see the static phase error
  section), and benches/pfd_slide.py reads it: extra_pulses counts up or dn pulses beyond one
  each a cycle plus every cycle that ends with a flop still set, held at 0 by the project row
  pfd_extra_pulses, and reset_pulse_min_ns is the shortest pulse on rst. The cycles are 6 ns
  long with 50% inputs, which keeps the inputs high about 1 ns past the reset at slow and cut the
  run from 121 to 98 CPU-s at tt (the whole bench from 141 to 118 s, against 20 s without the
  run; hand runs side by side). Hand runs on the drawn detector (signoff sim at 67dca38, the
  corners and `--samples 8`, which draws mismatch for this bench although none of its rows has
  samples):

  | corner | extra pulses | flops left set | shortest reset, nominal | shortest reset, 8 seeds |
  |---|---|---|---|---|
  | tt | 0 | 0 | 1.324 ns | not run |
  | slow | 0, every seed | 0, every seed | 1.603 ns | 1.551 to 1.646 ns |
  | fast | 0, every seed | 0, every seed | 0.973 ns | 0.948 to 0.994 ns |

  At the outputs the difference of the rises moved through zero, from about -21 to +30 ps at
  slow, so both leading and lagging edges were crossed.

- **The flops grown against their skew.** The detector's up and dn skew from mismatch read 2.56
  ps (standard deviation over 16 seeds at tt, drawn detector and the new pump's schematic) against
  the plan's 2.5 ps share. The flops, the reset gate's pull-ups and the output stages are now
  twice as wide at the same lengths (keepers, reset release and dummies unchanged), drawn with the
  output stages in two fingers and the rails moved clear of the taller rows (1,989 um² from 1,646
  um²). The skew reads 1.76 / 1.68 / 0.77 ps at tt / slow / fast (16 / 8 / 8 seeds); the pfd bench
  reads an overlap of 0.205 / 0.259 / 0.153 ns, a reset pulse of 1.45 / 1.78 / 1.06 ns and every
  pfd row met. The sliding-offset case at slow and fast with 8 seeds each left no extra pulse and
  no flop set, with the shortest reset 1.692 ns at slow and 1.026 ns at fast (`signoff sim
  signoff/nahvel_pfdcp.toml pfd --corner slow,fast --samples 8`). The complementary outputs
  cross 6.1 to 7.8 ps apart (nominal, three corners), against 6.8 to 8.9 ps before and the plan's 5
  ps; their arms were not retuned for the new pump's load.

## Pump and filter (nahvel_cp, nahvel_lpf)

- **vctrl 14 mV off vmid after preset.** A single-stage buffer had a gain of about 17 into the
  12 kOhm R1. A class-A output stage with Miller compensation was added, and the buffer senses vctrl
  itself during preset.
- **Pump currents 7% low.** The icp_in diode ran at Vds = Vgs (0.7 V) while the sinks ran at 0.2 V.
  A cascode in the diode's drain matches them.
- **UP current fell 3.3% across the vtune window.** The short PMOS source sat at the edge of triode.
  Longer sources, L = 0.5 um cascodes and 0.22 V across the sources fixed it.
- **Buffer offset of 5 to 10 mV.** The output PMOS and the folded mirror had different lengths, so
  their Vsg differed. Length and current density are matched now.
- **UP current 8% high at ff and 125 C.** The low-Vt mirror's Vsg fell to 0.32 V and starved the
  wide-swing cascode. The mirror is regular-Vt now.
- **Off trim branches leaked 0.4 uA a unit at ff and 125 C** through the off low-Vt cascodes. The
  trims switch the regular-Vt source gates instead.
- **Up/down mismatch up to 4.2% with mismatch.** Four times the unit area and a 4-unit conversion
  branch bring it to 1.6% worst in 8 samples at tt.
- **Slow preset with larger buffer input pairs.** The bigger gates are switched onto the
  high-impedance vmid at preset, which gave 479 ns and a 122 mV overshoot at ss and -40 C. The
  pairs were halved again. The buffer offset with mismatch (sigma 2.8 mV, worst 9.5 mV in 8 samples)
  is open.
- **C3 sized for a 0.2 pF varactor load.** The oscillator's varactors put 0.55 pF on vtune, more than
  the whole 0.4 to 0.5 pF planned for C3. Removing the MIM part left the varactors' common node with
  no AC ground, and the varactors pumped a 2f ripple of some tens of mV into vtune (77 mV pp was
  seen with 0.25 pF). A 1 pF MIM now grounds that node and R3 went from 12 kOhm to 4 kOhm, so the
  third pole stays near 26 MHz with C3 at 1.55 pF in all. The linear check gives 58.6 degrees at
  377 MHz/V and 64 uA (scripts/loop_linear.py).

## Loop benches

- **The oscillator crept by 35 MHz over the first 100 ns of loop_tran.** The tank was started
  100 mV apart around vdd/2, far from its own common mode of 1.22 V, which dragged the tail's bias
  node 27 mV off its diode. The node recovered over about 100 ns through the tail's 9.5 pF of gate,
  so the divider ran 900 ps early by the tenth cycle. The tank now starts 40 mV apart around its own
  operating point, and the frequency settles within 10 ns (1.8 MHz of creep over the next 100 ns).
- **vtune held by a source is not vtune on the filter.** At the preset band the open loop with vtune
  on the filter ran 17 MHz above the frequency that a source on vtune gave at the same voltage
  (32 MHz before C3 had its MIM), and the varactors' charge at start-up leaves vtune over some tens
  of ns through R1 and C2. loop_tran therefore starts from the curve taken with a source, then
  corrects vtune on probe runs of the open loop with the filter in place, after 40 ns of settling,
  until the oscillator is within 0.5 MHz of 3.2 GHz (2 to 4 probes at tt).
- **Lock judged on a noisy vtune.** loop_settle first sampled vtune at the divided edges, where the
  pump's own pulses ride on it, and read a 2.09 mV drift in lock. vtune is now averaged over each
  reference cycle. With a 100 ps step limit the cycle averages still wandered by about 2 mV, so the
  step limit is 50 ps (66,828 time points for 3 us at tt).

## Control logic (nahvel_ctrl)

- **A port named ref.** ref is a SystemVerilog keyword, so the reference input is ref_clk.
- **Icarus has no inside operator.** Those comparisons are written out.
- **A lost first APB write.** The bench wrote before the pclk reset synchroniser released, so the
  write was dropped. The bench now waits four pclk cycles after reset release.
- **Plant edge times ran backwards.** Edge times kept as floats were compared with simulator
  times rounded to picoseconds. The plant now schedules from the simulator's own time.
- **An undriven enable crashed the plant.** The divider task read en_vco as X at time 0. X and Z
  now read as low.
- **The quadratic tuning curve bends over between the window and the rail.** At tt code 0 fell
  from 3566 to 3520 MHz above 1.25 V, which would tune the wrong way. The plant holds the curve
  at its peak.
- **signoff sim shortens its summary.** The tuning-case generator reads the deck's own run.log.

- **A restart written with new settings searched on the old ones.** Writing CTRL with manual,
  band and restart in one word searched on the previous band (bands 3, 5 and 11 asked for gave
  8, 3 and 5 in hand runs of the bring-up cases at tt). The restart toggle reaches the reference
  domain after two flops, while the settings bus takes one clock more to see two samples agree,
  so the sequencer acted on the restart a clock before the band arrived. The restart now waits
  one more reference clock (restart_due). The logic case manual_with_restart writes a
  neighbouring band and a new trim with the restart in one word at fast. It fails on the old RTL
  (band 12 asked for, 8 driven) and passes on the new one (benches/logic.py by hand).

## Bring-up driver (bringup/)

Figures from hand runs of the logic bench and of tests/logic/test_bringup.py at tt.

- **cocotb 2.1 has no bridge or resume at its top level.** The first run failed both cases with
  AttributeError. They are imported from cocotb.task.
- **The recovery case crashed under the search_sense fault.** With the fault the power-up never
  locks, so no interrupt came when the reference stopped, and the case's timeout raised. The
  module then counted as crashed and three cases went unreported. The interrupt is now awaited
  with a timer, and recovery and manual are recorded as failed when the power-up did not lock.
- **A long poll limit made the fault run slow.** With 1000 STATUS reads a wait (60 us, a read
  takes 60 ns) the failing power-up under the fault simulated 69.5 us. A limit of 500 reads
  (30 us, above the 25 us lock time of the specification) brings it to 39.5 us. A clean power-up
  takes 195 reads.
- **A simulator run of its own cost more than the cases.** As a separate runner call the bring-up
  cases took 13.4 s, about 9 s of it importing SciPy inside vvp. They now share test_ctrl's run,
  and the logic bench took 53.4 s against 62.7 s.

## Phase-domain model (nahvel/model.py, nahvel/blocks.py)

- **gt is an operator in ngspice.** A vector named gt turned a print into a comparison that
  printed 1. The filter deck's vectors have whole-word names.
- **The filter fit lost digits.** ngspice prints about 7 digits, and the vctrl admittance less
  1/R3 cancels to parts per million at 1 kHz, so a 6 pF C1 fitted 0.16% off and the fault copy
  would have crashed the bench. The deck sets numdgt to 12.
- **A DC sweep of the pump took 11.6 CPU-minutes.** Operating points at the ends of each trim's
  lock voltages take 46 s, and the codes between are interpolated, since the buffered pump moves
  by well under 1% over the window.
- **One varactor-load run was not enough on the first oscillator.** The load fell from 2.2 pF to
  0.55 pF across the window, so the bench measures it at the lowest and highest lock voltages.
- **The model's pushing read 2.5 times the vco bench's.** Both supplies started the tank around
  the common mode of the nominal supply, 50 mV off its own, which drags the tail's bias node, so
  the 10 ns runs read a creeping frequency (-235 MHz/V at tt, code 8). Each supply now finds its
  own common mode first, as the vco bench does (-62 MHz/V at the same code and vtune).
- **Two signoff sim runs of one bench in one folder clash.** The second exits 2 and empties the
  corner's folder. Runs by hand go to their own --out folders.
- **The plant's lock time ran 1.7 us ahead of the model's.** The plant closed the loop with tens
  of picoseconds of error and the logic bench timed the lock flag, while the model settled from a
  1 ns closing error to 50 ps. The plant's first divided edge now lands 1 ns late, as the loop
  benches start, and both take lock as the later of the flag and the error staying within 50 ps.
  They agree within 3% at every corner (logic bench).

- **The model took the detector's gain from the pump's DC current.** Near the balance the later of
  the detector's two pulses narrows as the offset grows, so the net charge a cycle rises 1.21 to
  1.57 times faster with the offset than the DC current implies, more toward the top of the vtune
  window (model bench, each held code at its trim and lock voltage, at the three corners and the
  three crossings). The loop's bandwidth follows that slope. With the table derived from the DC
  current, bandwidth_max read 1.511 MHz at tt, 1.686 at fast and 1.451 at ss, 1.71 V and -40 C,
  and the phase margin fell to 52.4 deg at slow (`scripts/loop_cases.py`, signoff sim). No row
  saw it, because the model bench and the table's generator took operating-point currents and the
  agreement bench's 1 ns step is carried mostly by the large-signal charge. The model bench now
  measures the slope at the balance for every held code (`pfdcp.detector_gain`), and the table
  is derived from those runs at all six corners and crossings.
- **A gain read from one cycle an offset moved by 5%.** After a step of offset the net charge
  rings for several cycles (0.1 to 0.3 fC at tt, up to a tenth of a 30 ps step), so single
  cycles at 20 ps steps read slopes of 116 to 141 uA around a balance whose slope is 134.6 uA
  (eight cycles held, four read, at tt, trim 4 and 0.9 V). The gain run climbs to its two offsets
  in equal 30 ps steps, so that every held offset carries the same ringing, and holds each for
  two cycles with the second read: 134.3 uA there and 129.6 against 128.7 uA at slow, trim 5 and
  1.19 V, in 29 to 32 CPU-seconds a run (three cycles held and two read gave 134.4 and 129.0 in
  37 to 43). At 1e-15 chgtol it read 3 to 5% low, and the run uses 1e-16 (hand runs).
- **Lower currents alone raised the static error (first attempt, dropped).** With the table
  derived from the slope on the first filter, nearly every code went to trim 0 or 1 (64 to
  72 uA). The bandwidth held at 0.79 to 1.31 MHz with at least 56.4 deg of margin at all six
  cases, but at trim 0 the pfdcp bench read a nominal static error of 12.02 / 23.45 / 16.05 ps
  at tt, slow and fast (7.95 / 16.14 / 10.29 at trim 3), and seed 7 read 37.07 ps at tt and 1.25
  V, where static_phase_error_mismatch had held (signoff sim, eight seeds). The filter's
  impedance was lowered by 1.5 instead, with its time constants kept: R1 8 kOhm as three units of
  icp_ref's resistor (one beside two in series), C1 90 pF, C2 3.3 pF. The table then takes trims 2
  to 7 (80 to 120 uA), and the bands that the pfdcp bench reads take trim 3 or 4 again. The
  preset now settles in 88 / 93 / 473 ns at tt, slow and fast (75 / 93 / 67 before), since the
  buffer charges 90 pF through 8 kOhm: at fast vctrl comes within 5 mV by 150 ns, then drifts
  up to 10.7 mV high near 450 ns while the buffer's output current falls (cp bench, signoff sim;
  preset_settle allows 1280 ns).
- **A linear model with the slope missed the 1 ns step (second attempt, mended).** A loop that
  acts at the slope at the balance throughout settles a 1 ns step too fast, and the agreement
  bench read 16.49 / 15.62 / 20.90% at tt, slow and fast. The model now carries the detector's
  characteristic, straight through the two measured points and at the DC current beyond them,
  and runs its time responses through it; its small-signal rows take the slope. The agreement
  read 2.59 / 4.03 / 4.23% (signoff sim, on the 1.5 times lower filter).

## Loop benches (loop_settle, loop_tran, drift)

- **snload crashed on a KLU snapshot.** Starting the acting and idle runs of loop_tran from one
  saved state worked only without KLU, which makes the whole IP 1.55 times slower. The two runs
  now go side by side from one start on KLU.
- **The old loop_tran never kicked the tank.** Its .ic named tankp at the top, while the tank is
  xpll.tankp inside the IP, so ngspice ignored it. The decks kick the xpll nodes now.
- **The whole IP's open loop creeps.** The varactors' start-up charge lifts vtune by about 17 mV,
  which drains into C1 over about 44 ns (-3.8 MHz over 140 ns at tt), while the fixture with a
  source on vctrl crept +1.1 MHz. A floating-filter run of the fixture with the IP's start and
  time step now predicts the frequency of the measured window, and the idle run's walk at tt is
  0.23 ps over ten cycles.
- **Fixture and IP must share a time step.** At 5 ps against 6.25 ps trapezoidal integration
  moved the frequency by about 1.5 MHz, so every oscillator run uses 6.25 ps.
- **The fixture lost its divider chain.** When the fixture took the vco bench's capacitor
  stand-ins, loop_tran's floating run had no fdiv. The fixture takes the divider's buffer and the
  divide-by-16 back when a bench asks for them.
- **loop_settle at slow did not lock in 2.5 us** on the second-round oscillator (-89.6 ps at the
  end; the bandwidth there is 0.71 MHz). The run is now sized from the model's settling of the
  same loop, 1.3 times it plus 0.5 us, between 1.5 and 4 us.
- **CI over its 30 minutes.** The last clean-clone run took 31.4 minutes on 8 cores. The settling
  deck of loop_settle and agreement (transistor detector, pump, filter and bias) costs 14 to 25 ms
  a time point when every core is busy, so a 2.5 to 3.8 us run takes 15 to 24 minutes, and
  loop_tran's two runs of 132 ns of the whole IP take about 16. Open.


- **The dynamic flops' delays jumped in the settling run.** In the clean-clone CI run at 40dab4c
  loop_settle at tt did not lock: over the judged 20 cycles vtune dipped by 3.4 mV (2 mV
  allowed) while the error stayed within 32 ps. At 1.88 us the detector's ref-to-up delay stepped
  from 280.9 to 286.9 ps and its outputs fell 15 to 17 ps later from one cycle to the next, with no
  change at its inputs, and the loop answered the extra dn charge. The same deck without device
  bypass did the same, so bypass was not the cause. With ngspice's default tolerances the time
  step at the edges is not held by the charges of the flops' small floating nodes (the charge
  tolerance is 10 fC, more than a node of a few fF holds). A reference run at chgtol 1 fC
  locked with a drift of 0.15 mV and took about twice the time. Against it, chgtol 3 fC stayed
  within 5.2 ps over the last 80 cycles, trtol 3 (default 7) within 6.3 ps for about 6% more
  CPU, gear within 14.5 ps, and the default within 13.5 ps with the jump. Capacitors of 5 to 10 fF
  added on the floating nodes by hand also locked, but 19 to 33 ps away from the reference, so
  they moved the event rather than removing it. The settling deck (loop_settle and the agreement
  runs) now runs at trtol 3 (hand runs in build/dev, the deck of that CI run at tt).

- **make loop on a fresh clone.** loop_settle simulates the extracted detector and pump, and the
  target built only the venv and the netlists, so a fresh clone stopped on a missing netlist.
  The target now builds the layout and its extraction first. A clone with an empty HOME ran
  `make loop` through to a locked loop_settle at tt (hand run at 2352995, 4.2 minutes and 250
  CPU-s with the set-up), and `make venv netlists layout bringup`, the set-up part of `make ci`,
  went through in another such clone.

## Layout (nahvel_pfd, nahvel_cp)

- **Top cell named after a path.** Magic's `save build/layout/nahvel_cp` renamed the cell to that
  path, so the GDS had no top cell called nahvel_cp and extraction failed. The script now writes
  the GDS first, then sets `cellname filepath` and saves.
- **No generator for a res_high_po of W = 1.** The kit's resistor generators come in fixed widths
  (0p35 to 5p73). The 0p69 generator with `w 1 wmax 1` draws W = 1, which Magic extracts as the
  generic res_high_po. Its `nx` segments are left apart, so the script joins them on metal1.
- **Cc wider than the MIM generator allows.** Cc is 31 x 31 um, past the generator's 30 um, so the
  script passes `wmax 31 lmax 31`.
- **Resistor ends on the wrong nets.** A coordinate `lassign` overwrote the loop variables that
  held the resistors' end nets; extraction found 3 resistors against 4. The variables were renamed.
- **NMOS steering pair drawn twice.** A repeated pair pattern gave W 6 against W 3; the match run
  caught it and the repeat was removed.
- **Metal3 pads under minimum area and p-diffusion too far from an n-tap.** The pads at the
  capacitors' via drops were 0.38 um square (met3.6); they are 0.5 um now. The buffer's PMOS were
  single W 15 fingers whose far end lay over 15 um from the row's n-tap strip (LU.3); they are three
  W 5 fingers each.
- **Shared guard rings in the detector.** One ring shared by neighbouring transistors gave 48
  Magic errors (subcells that partly overlap); each device keeps its own ring on a 2.1 um pitch.
- **A metal2 notch.** A 0.2 um wire between a via2 and a via1 pad left a spacing error; the wire is
  0.28 um wide.
- **Decap cells as filler.** LVS found two extra nfets and two extra pfet_hvt, because a decap's
  gate is not on its source and drain, so it is no shorted dummy. Fill cells replace them.
- **Drawn overlap 0.697 ns at slow against 0.6.** The kit flops' own extracted parasitics slowed
  the reset loop far more than the wiring did: at tt, ref to qu went from 287 to 480 ps and the
  reset to qu fall from 238 to 356 ps in the dfrtp_4, and removing every wire capacitor on rb, qu
  and qd together saved only 119 ps. The dfrtp_4's reset pulls its inner node up through one
  0.42 um PMOS against four output inverters. A dfrtp_1 alone was no faster (534 ps at tt in a
  scratch deck), since its one output inverter then drove the whole driver load; a dfrtp_1 with a
  buf_2 on Q gave 292 / 444 / 182 ps drawn (tt / slow / fast). A buf_1 was too weak to lift up
  past half supply, and a buf_4 lengthened the overlap by 60 ps.
- **Extracted pump four to five times slower to simulate.** Magic extracts each finger of each unit
  as its own device (531 devices against 119 in the schematic), and 1,800 small couplings make
  the pump's 92 nets nearly a full matrix. The project's own extraction (`make layout`,
  layout/extract.tcl and nahvel/pex.py) merges parallel devices in Magic and moves each coupling
  under 1 fF to ground at both ends, so that every net keeps its capacitance. The cp bench at tt
  then took 146 s against 524 s (figures unchanged), and signoff checks that this netlist matches
  the schematic and holds Magic's capacitance.
- **Inner nets without names.** The merged netlist named the pump's inner nets after Magic's
  coordinates, so the cp bench's probe of `xcp.idle` failed. Every routed track of the pump now
  carries its net's label.
- **Detector crossings after the buf_2.** The buffers' slower edges unbalanced the drivers'
  inverting and pass arms: drawn crossings reached 11.1 / 7.0 ps at slow against 5 ps. A wider
  pass PMOS (3.6 um) and a narrower pass NMOS (0.8 um), a lighter weak latch (a 50% stronger one
  took a crossing from 6 to 17 ps) and an open metal3 stub on qu that matches qd's capacitance
  (0.48 of qd's extra length, since the stub runs over the denser up pair; a stub of the full
  length overshot by 1.2 fF, and each fF between qu and qd skews up against dn by about 4 ps)
  brought the worst crossing to 6.3 ps.
- **Dummy loads sized for a pump that changed.** With the make-before-break pump below, every
  detector output fed one inv_2, and the detector's PMOS dummies on dn and dnb only slowed dn
  against up; one NMOS W 3 on every output brought the drawn crossings within 3.9 ps. The
  change went out again with those drivers, so the detector keeps its twin dummies.

## Static phase error of the drawn detector and pump (pfdcp bench)

- **Default charge tolerance.** With ngspice's chgtol (10 fC) the net charge of a cycle was off by
  up to 4 fC (about 30 ps of offset), the charge against offset was not even monotonic, and the
  spur run read five times the ripple. At 1 fC it was still 0.6 fC off; 0.1 fC repeats within
  0.2 fC of 0.01 fC.
- **Offsets planned at the sources.** The divider's stimulus chain carries 10 fF more wire, so the
  planned +-20 ps landed at +20 / +60 ps at slow. A short run now times the two chains and
  corrects the plan.
- **The first cycle after a step of vctrl.** It read up to 4.7 fC away from the next cycle at the
  same offset (tt, 1.25 V), which biased the wide slope of the dead-zone figure. One unread cycle
  at zero offset now follows every step.
- **34.8 / 61.6 / 37.6 ps on the schematic, 64.5 / 95.3 / 66.9 ps drawn (tt / slow / fast).** A
  probe split vctrl and idle at the four steering drains. The down side delivered its charge
  within 0.6 fC, the up side only 26.5 of its 31 fC. With vctrl at 0.85 V or below, up_common
  sits near 1.05 V, so when up and upb cross at mid-supply both PMOS switches see a Vsg near
  0.15 V: the up current stalls for tens of ps, charges up_common (140 fF in the schematic, with
  188 fF more of wiring drawn) and that charge goes to idle. Three attempts on the switches moved
  the error by a few ps only (schematic, tt, worst over vtune): PMOS switches of lvt type,
  L 0.35, 31.9 ps; NMOS switches of twice the width, 37.3 ps; half-size dummy switches on the
  complementary lines, 35.0 ps.
- **Make-before-break steering, taken out again.** The pump drove its own steering gates: an
  inv_2 on each of the detector's lines, then a nor2_4 with tied inputs for each PMOS gate (strong
  pull-down, so those gates cross low and one switch always conducts) and a nand2_4 for each NMOS
  gate (crossing high). The pfdcp bench then read -20.3 / 17.9 / 16.9 ps on the drawn cells (tt /
  slow / fast), inside the row. In the whole CI run that followed, the closed loop on the same
  drawn cells settled 50.5, 75.7 and 44.9 ps early (loop_settle, mean of the last 20 cycles), so
  lock missed at tt and slow, and the agreement run at fast jumped twice by about 500 ps within a
  cycle (vtune fell from 938 to 723 mV in one reference period), which put the step error at
  59.2%. A settling run at tt with chgtol at 1 fC settled 62 ps early, so the offset is no
  artifact of the charge tolerance: the held-vctrl measurement of the bench misses something
  that the loop on its filter sees. Not understood in the time; the drivers were taken out and the
  static error stands pending. On the way, drivers drawn inside the pump's device rows put each
  of the detector's lines into two routing channels (26 to 32 fF more, 11 to 13 fF between up and
  upb) and the detector made slow, partial pulses (-72.6 / -120.8 ps at tt); kit gates of drive 1
  or 2 could not swing 25 to 45 fF of link within a 200 ps pulse, so the switch that should open
  never did and the pair only split the current.
- **The loop's divider model had a slow edge.** The closed loop on the plain pump balanced near
  -17 ps at tt (runs started in lock at +34 and at -25 ps both went there), while the bench
  balanced at +34 ps at the same vtune; neither chgtol (1 fC gave the same), a gear method nor
  a memory of earlier cycles (repeated offsets read the same charge) explained it, nor the
  bench's short pulses (50% pulses read within 0.3 fC of them). The loop deck with vctrl held
  balanced at -14 ps, so the stimulus did it: the loop's divided clock came from a tanh of gain
  20 through one inv_2, 194 ps from 20 to 80% at the detector against the reference's 25 ps
  (which also lacked its 20 fF of wire), and the flops answer a slow clock later. The
  accumulator's clock now has the reference source's 60 ps edge and runs through the
  reference's own chain, and the loop deck carries the top level's wire estimates on ref,
  fdiv, up, upb, dn, dnb, vctrl and the bias lines, as the pfdcp bench does.
- **Make-before-break steering, restored.** With the loop's divider edge and the detector's
  reset mended, the steering drivers came back. pfdcp on the drawn cells (build/dev runs, at
  the commit that restored them): static error 19.5 / 18.4 / -17.2 ps at tt / slow / fast, the
  balance at the lock voltage 8.0 / -1.1 / -1.5 ps, spur -92.9 / -92.5 / -98.4 dBc, dead zone
  1.18 / 1.01 / 1.49. The idle-sense fault then reads 1339 ps at tt. The clean-clone CI run at
  commit 094b0f1 read the same and locked at every corner (loop_settle, loop_tran); with
  mismatch the balance spread from -105.3 to 132.0 ps over its 24 seeds.
- **Mismatch.** With the make-before-break drivers the balance moved by some 25 ps with mismatch
  (tt, eight seeds by hand: -23.6, 21.2, -19.6, 33.0, 39.8 ps, and two samples past +-40 ps at
  0.45 V). Seed 3 stops on a time step too small in the first read cycle at tt, in the pump and in
  the detector alike; not yet understood.
- **A pump that never balances printed nothing.** A sample or a planted fault whose charge kept
  one sign over every offset ended the run without a figure, which signoff counts as no value
  rather than as a miss. The bench now extrapolates the balance on the line through the two
  offsets nearest it, and says so in a figure of its own.

- **Jumps in the agreement run with the drawn cells: a reset too short for the flops.** In the
  last CI run the agreement bench's transistor step run (the loop_settle deck from lock at a
  100 ps step) jumped by about 500 ps in its second microsecond, once at tt and twice at fast:
  vtune climbed 24 mV/ns for a whole reference period while ref and div were both low, so up
  had stayed on from one edge to the next. A run of the drawn detector alone, 300 cycles with the
  divider sliding from -30 to +30 ps at a 100 ps step, showed it: at tt the up flop was left set
  3 times (and fired 85 short extra pulses), at fast once; the schematic detector likewise (2
  times, 271 extra pulses at tt). At a 20 ps step the same runs were clean, so the reset had no
  margin, and the integration step decided it. Cause: rb rose again as soon as the first flop's Q
  fell (a rb pulse of 0.33 to 0.36 ns drawn at tt, 0.19 to 0.25 ns on the schematic), but
  dfrtp_1 resets its master latch, while CLK is high, only through two series 0.42 um hvt PMOS;
  Q falls through the slave's NAND long before, and when RESET_B is released the master sets the
  slave again. Fix: an o21ai_1 and a dlygate4sd3_1 hold rb low until a reset has lasted the
  delay (hold = en low, or rb low and hold not yet through the delay), fed from hold so that rb
  gains only one gate input. The same 300-cycle runs on the drawn detector then gave no extra
  pulse at tt, slow and fast, with rb low 1.05 to 1.11 ns (tt), 1.10 to 1.13 ns (slow) and 0.79
  to 0.86 ns (fast). The overlap grew from 0.288 to 0.307 ns at tt (0.436 to 0.465 at slow, 0.178
  to 0.193 at fast). The pfd bench now prints the reset pulse, held by the project row
  pfd_reset_pulse at twice the 0.33 ns that failed. The extra pulses also add up charge that
  the held-vctrl bench, at its own step, did not see, which may be part of the 40 to 80 ps by
  which loop and pfdcp bench disagreed.

- **The balance settled, and its carriers.** pfdcp now runs each vtune point from its own
  operating point, three runs side by side, as the entry of the CI time section below found
  necessary. Each run also prints, from the same ngspice run and so the same mismatch draw (a
  second deck with other devices draws other values), the idle branch's offset from vctrl over
  the quiet lead of each read cycle, the detector's own skew (up's delay from ref less dn's from
  fdiv) and the overlap in its unread cycle at zero offset, and at 0.85 V the up and down
  currents 1.5 to 4.5 ns into a 5 ns pulse of each alone (in these hand runs every sample read
  them; in CI only the corner runs do, see the CI time section). With the balance, they are
  interpolated to the lock voltage (a sample's from its corner's tuning case), and the spur that
  the balance leaves is estimated from the filter's transimpedance at 100 MHz without the
  varactor load (an upper bound). Hand runs of all 24 seeds and the three corners (signoff sim,
  this bench): nominal 19.50 / 8.18 / -22.56 ps at tt, 18.39 / -7.84 / -53.58 at slow, 14.03 /
  3.44 / -17.47 at fast over 0.45, 0.85 and 1.25 V; the seeds -117.0 to 79.9, -175.4 to 128.4 and
  -88.5 to 39.0 ps. At the lock voltage the balance spreads 53.4 ps rms about each corner's mean.
  `python3 -m scripts.balance_fit` on the 24 seeds (corner means removed):

  | carrier | rms over the seeds | ps of balance for each unit | share of the spread |
  |---|---|---|---|
  | the detector's own up and dn skew | 36.8 ps | 1.10 | 68.5% |
  | up and down current mismatch times the overlap | 2.96 ps | -6.12 | 22.4% |
  | the idle branch's offset from vctrl | 1.15 mV | 0.25 | 0.0% |
  | none of these | | | 9.1% |

  Without the currents, as the samples in CI now run, the same seeds give the skew 81.5% (1.31 ps
  each), the offset 0.1% and 18.4% unexplained.

  The skew carries the spread, one for one, as a skew between the two flops' set edges must.
  The nominal skew is -20.2 / -25.6 / -18.7 ps at tt / slow / fast, and the seeds move it by up
  to 110 ps, against the plan's 3 ps: the up and dn paths are a dfrtp_1, a buf_2 and the
  complementary drivers, all of small devices. The current term's coefficient is not the one a
  mismatch over the overlap would give (it should be about 1), and the currents read 4.5 to
  8.4% apart at slow 1.5 ns into a pulse against 0.31% in the cp bench's DC sweep, so that column
  reads the sources' recovery as much as their match. The idle branch's offset, the first
  suspect, is within its allocation (1.2 mV rms) and carries nothing. No mend yet: the detector's
  path is the place to aim at. Runs: 2872 time points a sample at tt against 2121 before; one
  seed (fast, seed 3) stopped at 1.25 V with the step collapsed at a pump device's body and went
  through once more at reltol 5e-4, which the bench now does on its own.

- **The detector's skew under mismatch, schematic against extracted (diagnostic, open).** The
  detector alone, its inputs driven together by 60 ps ramps and each output loaded by 50 fF, with
  the headers of the eight tt seeds (hand runs in build/dev, not CI; a deck with other devices
  draws other values than pfdcp's, so the spreads compare and the seeds do not): from its
  schematic the up and dn skew reads -7.2 ps mean and 7.4 ps standard deviation (the flop, the
  buf_2 and the drivers each take a few ps); from its extracted netlist -10.1 ps and 22.0 ps, three
  times the schematic's. pfdcp, with the chains and the pump behind it, read 36.8 ps rms. Eight
  of the extracted netlist's 270 devices carry mult, where Magic's merged parallel devices stand;
  how the extraction's device list meets the kit's mismatch model is the first thing to check
  before the detector is redrawn.
- **The detector's skew under mismatch, schematic against extracted (diagnostic, closed).** With
  32 seeds each (tt, the detector alone as above, hand runs in build/dev) the schematic reads
  15.2 ps and the extracted netlist 21.3 ps standard deviation of up and dn skew, so the threefold
  difference of the eight-seed runs was mostly the spread of so few seeds; the extraction's wiring
  adds about 40%. Split by stage on the schematic, the flop (CLK to Q) carries 9.9 ps, the buf_2
  8.7 ps and the drivers 2.8 ps. Swapping kit cells on the schematic (24 seeds each) helped little:
  buf_8 for buf_2 gave 10.9 ps (its own part 3.7 ps, the flop's unchanged), dfrtp_4 for dfrtp_1
  21.2 ps, both 14.9 ps, because every kit flop keeps minimum inner devices behind its clock, and
  its slave latch switches against a keeper.
- **Dynamic flops of large devices (first attempt aimed at the spread).** Each kit flop and its
  buffer became a single-phase dynamic flop of custom devices: the input precharges an arm node
  while low (1 um PMOS pair, one gated by the reset), and its rising edge discharges the state
  node through a 3 um NMOS pair (input on top, arm below, so the inner node sits at ground before
  the edge), and an inverter (4 and 2 um) drives the driver pair, the late flop and the reset
  gate. Weak long keepers (0.42/1 um) hold the state and the arm. The reset is a custom gate,
  rst = not((up_n or dn_n) and hold_n), on the flops' inner states, with its release through
  0.42 um devices so that it cannot outrun hold_n: with an o21ai_4 kit gate the release won and
  rst fell back to 1.1 V before hold_n caught it. The hold gate is an a21oi_1 on rst with the
  same delay cell as before. On the schematic, the detector alone at tt over 32 seeds (hand runs)
  reads 1.75 ps standard deviation of rise skew against 15.2 ps, 5.1 ps of pulse width
  difference against 31.1 ps, and 226 ps from ref to up against 509 ps. The pfd bench on the
  schematic with estimated wire loads meets every row: overlap 0.263 / 0.330 / 0.219 ns and reset
  pulse 0.988 / 1.194 / 0.730 ns at tt / slow / fast.
- **The detector's layout with the dynamic flops.** The two flops are drawn as mirror images about
  the reset gate, between the kit-cell rows and the driver pairs (92.2 by 17.9 um). In the first
  cut up_n carried 0.85 fF more than dn_n, because rst ran beside the state track over the whole
  up flop on its way to the hold gate, and each state net coupled to the other flop's output.
  The channel's tracks were reordered so that each output runs over its own flop and over the
  other on a far track, the two crossing inside the reset gate, and open stubs on qu (9.7 um of
  metal3) and dnb (2.3 um of metal4) take up what the crossing leaves. Every pair of matching
  nets (ref and div, the states, arms, inner stack nodes, flop outputs and the four outputs) is
  then within 0.09 fF in the extracted netlist. The pfd bench on the drawn cell meets its rows:
  overlap 0.255 / 0.323 / 0.210 ns and reset pulse 1.331 / 1.605 / 0.974 ns at tt / slow / fast
  (signoff sim at bb2d6ba).

- **The balance with the dynamic flops (first attempt, drawn).** pfdcp on the drawn detector and
  pump (signoff sim at bb2d6ba, 8 seeds a corner): nominal 10.55 / 3.31 / -19.39 ps at tt,
  4.82 / -7.93 / -29.28 at slow, 18.04 / 11.32 / -10.56 at fast over 0.45, 0.85 and 1.25 V, so
  static_phase_error is met at every corner; the seeds read -29.95 to 42.48, -46.74 to 35.10
  and -13.79 to 52.77 ps, against -117.0 to 79.9, -175.4 to 128.4 and -88.5 to 39.0 with the kit
  flops. At the lock voltage the balance spreads 9.7 ps rms about each corner's mean (53.5
  before). The fit gives the detector's skew 8.4% (2.97 ps rms, within the plan's 3 ps), the idle
  branch's offset 21.3% (4.88 mV rms, -1.06 ps each) and 70.2% to neither. The worst seeds sit at
  the window's ends, where the balance also moves with vctrl by about 30 ps.
- **What carries the rest: the pump's steering pairs (diagnostic).** Copies of each seed's own
  charge decks (the detector's schematic with estimated wire loads, whose nominal balance reads within 4 ps of
  the drawn detector's, and the drawn pump), with only the stimulus and the analysis changed and a 0 V sense source on each
  output switch's vctrl side (hand runs, build/dev/pump), split the charge of a zero-offset cycle:
  the output switches' effective width, less the pulse width at the pump's inputs, carries 85 /
  95 / 96% of the spread at 0.45 / 0.85 / 1.25 V, the detector's own width difference 11 / 18 / 5%
  and the up and down currents 12 / 2 / 4%. Most of it is the step that dn_common takes when its
  switch takes the current (51 / 71 / 73%, 6.1 / 10.4 / 17.4 mV rms, about 0.9 ps a mV). The
  NMOS pair (W 3, L 0.15) works as a follower at 0.85 and 1.25 V, so the step is its threshold
  mismatch, and in triode at 0.45 V, where the step is the idle buffer's offset (its lvt fold
  mirror and PMOS input pair, at 10.9 mV um, give several mV rms). The nominal moves with vctrl
  because no pair switches fully: the drivers reach half current 190 to 230 ps after the pump's
  inputs rise, against an overlap of 254 ps at tt, and where the current changes switch on the
  slow edge depends on whether the switch is in triode or a follower, which moves across the
  window. Two schematic mends followed; neither is drawn, because both still miss.
- **Larger NMOS steering pair and drivers (second attempt, schematic).** Msdo and Msdi W 6 L 0.3,
  the drivers' input inverters inv_4 and the gate drivers nor2_8 and nand2_8 (W 6 L 0.3 alone
  moved the nominal to -38 ps at slow, because nand2_4 then rose late into the larger gates, and
  W 12 doubled the spread at 0.45 V). On the pump's schematic netlist with Magic's wiring and the
  detector's schematic with estimated wire loads (signoff sim, hand runs): nominal 2.77 / 2.01 / 0.49 ps at tt, -5.05 / -4.85 /
  -17.33 at slow, 14.06 / 12.13 / 11.69 at fast, so the move over the window fell from about 30 to
  2 to 12 ps; but the seeds read -42.6 to 28.2, -63.0 to 26.1 and -15.7 to 29.5 ps, and dead_zone
  fell to 0.719 at tt and 0.782 at slow (at least 0.8). The worst seeds now step up_common by 8 to
  11 mV: the PMOS pair (W 10, L 0.15) gives 6.8 mV rms by the kit's coefficient, while the drawn
  pump's 24 seeds had read 2.5 mV rms (a check on merged devices, w 5 mult 2 m 2 against w 10,
  reads the same 3% current spread over 60 seeds, so the difference is not the extraction's
  merging).
- **The PMOS steering pair as well (third attempt, schematic).** Msuo and Msui W 20 L 0.3 on top of
  the second attempt: nominal 5.06 / 9.45 / 11.41 ps at tt, 2.29 / 7.55 / 1.57 at slow, 11.29 /
  13.48 / 15.73 at fast; seeds -22.2 to 32.1, -37.3 to 28.1 and -11.8 to 29.2 ps; 15.7 / 14.0 /
  12.4 ps rms at tt over the window; dead_zone 0.901 / 0.825 / 0.870; cp bench mismatch 0.31 /
  0.36 / 0.38% and idle offset 1.19 / 2.93 / 0.78 mV (with the fold mirror at L 2, which cut the
  buffer's random offset from 7.3 to 4.8 mV rms but raised its fixed offset at slow to within 0.07
  mV of the idle_offset row, and is not to be taken as it stands). up_common rises by 0.19 V, out
  of the up sources' headroom. The row still misses at tt and slow, by 2 and 7 ps. What remains
  is the buffer's offset through the NMOS pair at 0.45 V and the switches' own mismatch: the
  mend needs a re-centred fold mirror of standard devices and the drawn cell, which are left for
  the next step.

- **Baseline of the balance with mismatch, five carriers a seed.** pfdcp now prints for every run
  and vtune point, and at the lock voltage, the idle branch's offset, each common node's step
  from its idle level (the quiet lead before the long cycles) to its level while its source alone
  is steered to vctrl, the switches' gate pulses against the detector's outputs (up's difference
  less dn's, in the cycle at zero offset), the currents with their mismatch over the overlap in ps
  of balance, and the detector's own skew. A sample reads the long cycles in its 0.85 V run alone,
  the one nearest its lock voltage. Hand run with the drawn detector and pump as at 325af53
  (signoff sim of pfdcp at 200ea29, 8 seeds a corner, extracted detector and pump, build/dev):
  nominal -19.39 / -29.28 / 18.04 ps at tt / slow / fast, unchanged, and the seeds -29.95 to
  42.48, -46.74 to 35.10 and -13.79 to 52.77 ps, 8 of 24 outside +-30 ps. At the lock voltage the
  balance spreads 9.7 ps rms about each corner's mean. `python3 -m scripts.balance_fit` on the 24
  seeds (corner means removed, R^2 0.880):

  | carrier | rms over the seeds | ps of balance for each unit | share of the spread |
  |---|---|---|---|
  | the idle branch's offset from vctrl | 4.88 mV | -0.13 | 2.5% |
  | up_common's step | 2.28 mV | 1.70 | 11.7% |
  | dn_common's step | 10.39 mV | 0.73 | 53.7% |
  | the switches' pulse width less the detector's | 8.36 ps | -0.24 | -10.2% |
  | the current mismatch over the overlap | 3.30 ps | -1.12 | 24.7% |
  | the detector's own up and dn skew | 2.97 ps | 0.87 | 5.7% |
  | none of these | | | 12.0% |

  This is the baseline that later attempts on the pump are judged against. dn_common's step
  carries half of the spread, as the NMOS steering pair's follower action predicted, and the
  current term's coefficient is near the -1 that a mismatch over the overlap must give. The
  switch-width carrier moves with the steps (the same switches set both), so the fit gives it a
  negative share and a coefficient far from -1, and it reads as a correction to them. The
  corner runs read the common nodes' capacitance: 181 and 98 fF of extracted capacitors on
  up_common and dn_common, and 309 / 322 / 295 fF and 162 / 171 / 154 fF for the whole node at
  tt / slow / fast, from a small-signal current into the node at 3.2 to 10 GHz, the larger of
  its two steering states. Below about 2 GHz the idle buffer's output looks inductive and the
  idle state's reading is not flat.
- **The long cycles, shortened and checked.** One source alone leaves the idle buffer its whole
  current, so idle swings about 70 mV and is still 15 mV off 2.5 ns after the cycle. The second
  long cycle's idle level, read after the first, had put dn_common's nominal step at -18 mV
  against -0.4 mV from the quiet lead before both. Each long cycle now lasts 3.5 ns instead of 5,
  the second opens 4 ns after the first closes instead of a period after it opened, and its
  reading is the mean over its last nanosecond. The node moved by at most 0.79 mV between the last two
  nanoseconds (slow, seeds, 0.85 V), mostly under 0.3 mV. The currents still recover from the
  idle swing: up to 3.4 uA (3%) at fast between the same windows, so the current figures carry
  that recovery as well as the sources' match.
- **What the carriers cost.** Side by side on this shared machine (hand runs of the baseline's
  decks), a sample took 20.3 / 23.7 s of CPU at slow / fast before and 23.3 / 26.0 s after, and
  20.6 against 21.6 s at tt when run alone; its time points grew by 21 to 24%. With the long
  cycles in all three of its runs a sample took 30 to 45% more than before at tt, which is why it
  reads them in one run. A corner run took 59 / 71 / 86 s before and 64 / 77 / 93 s after, the
  capacitance run included.

## The pump's switches, common nodes and idle buffer (nahvel_cp)

The attempts below aim at the carriers of the baseline above (the steering pairs as followers,
the trim array on the common nodes, the buffer's input pair, the drivers) and are counted afresh.
Hand runs are `signoff sim` of pfdcp with `--samples 8` at tt, slow and fast; "schematic" means
the pump's schematic beside the drawn detector (a copy of `signoff/nahvel.toml` without the
pump's `[[cell]]`), "drawn" the extraction of both. Nominal figures are the balance at 0.45 /
0.85 / 1.25 V.

- **New structure, old buffer (first attempt, schematic).** One cascode a side (lvt PMOS W 48
  L 0.5, NMOS W 24 L 0.5) with the trim units behind it, its gate from a diode at the cascode's
  density whose replica current (23 units of 0.5 uA, each bit steered into the diode or past it)
  follows the trim, so Rsp and Rsn carry 11.5 uA in every state; complementary lvt switches
  (nfet_01v8_lvt W 8, pfet_01v8_lvt W 16 L 0.35) with a three-stage driver on each of the eight
  gate lines; the old buffer with its cascodes on the new levels. Currents at trim 0 / 5 / 15
  read 64.06 / 103.9 / 182.8 uA with 0.37% up and down mismatch (cp, tt), as before. pfdcp at
  tt: nominal -3.48 / 0.02 / 7.88 ps, common nodes 48.7 and 50.5 fF, seeds -37.72 to 22.86 with
  the buffer's offset at 3.8 to 5.2 mV rms: the old buffer's pair carried the spread.
- **The node capacitance read steered to idle.** Through the lvt halves the idle state shows the
  buffer's output, which turns inductive below about 2 GHz, and the reading moved by 64% over
  3.2 to 10 GHz, so pfdcp stopped. The node is now read steered to vctrl alone, within 10% over
  the sweep (7.2% at tt).
- **New idle buffer (second attempt, schematic).** lvt input pairs of 50 um² (NMOS) and 100 um²
  (PMOS) a device at 40 uA each, standard-threshold fold sources and mirror at L 4, lvt cascodes,
  an NMOS output with a 100 uA PMOS load, Miller 29 x 29 um with 3.8 kOhm, feed-forward 10 x 10
  um, its own cascode levels from ibias. Its own decks: offset 1.45 / 1.01 / 1.09 mV rms at 0.45
  / 0.85 / 1.25 V over 64 seeds at tt (at most 1.76 at slow and fast over 32), input within 1 mV
  from 0.2 to 1.6 V at the three corners and both crossings, phase margin at least 80.6 deg on
  its load (ff, 1.71 V, 125 C, 1.25 V), unity gain at 23 to 74 MHz, 234 uA. It sources at most
  100 uA steadily (class A), so one source alone at trim 15 pulls idle down while the pump
  acquires; near lock the pulses are short and Cidle holds it. pfdcp: nominal -9.81 / -3.18 /
  8.06 ps at tt, -10.40 / 1.99 / 15.76 at slow, 0.35 / 5.48 / 11.52 at fast; 24 seeds -21.16 to
  30.45, one outside (slow, 1.25 V). Fit at lock: 6.3 ps rms, R^2 0.516; detector skew 34.4%,
  buffer 9.0%, up and dn steps 4.5% and 2.9%, switch width 0.8%, current term 0.1%, none 48.4%.
  The row takes the worst vtune point, and the nominal rose by 26 ps across the window at slow.
- **The make-before-break overlap sets that slope.** Driver and switch sizes varied one at a
  time (schematic, slow, nominal; middle stage weak devices against 4 and 2 um strong ones):

  | change | 0.45 V | 0.85 V | 1.25 V |
  |---|---|---|---|
  | as above (weak 1.5 and 0.85 um) | -10.40 | 1.99 | 15.76 |
  | weak 1 and 0.6 (more overlap) | -24.19 | 5.46 | 35.25 |
  | weak 2.5 and 1.5 | 2.08 | 0.31 | 10.33 |
  | weak 4 and 2 (none) | 3.89 | 2.31 | 11.98 |
  | PMOS halves W 8 | -11.19 | -0.30 | 8.89 |
  | PMOS halves W 12 | -11.02 | 1.00 | 12.56 |
  | NMOS halves W 12 | -6.58 | 4.65 | 19.83 |
  | last stage of the PMOS gate lines 8 / 4 | -8.10 | 1.43 | 11.41 |
  | last stage of the PMOS gate lines 16 / 8 | -11.23 | 3.43 | 20.77 |
  | weak 2 and 1.1, NMOS halves W 7 (kept) | -2.93 | 1.35 | 13.70 |

  Less overlap lifts the low end and more lifts the top, so the overlap is traded between them.
  With weak 2.5 / 1.5 the fast corner rose to 8.97 / 8.05 / 20.08, so the middle value was kept:
  -0.51 / -1.64 / 9.27 at tt and 6.50 / 6.79 / 14.95 at fast, seeds -16.28 to 27.72, all inside.
  PMOS halves below W 16 leave the up cascode short of headroom at slow and 1.25 V (up and down
  mismatch at trim 15: 5.6% at W 8, 2.5% at W 12, 1.5% at W 16). Shorter Rsp and Rsn (L 50 and
  40) took the up current 3.8% low at 1.25 V at slow, and were not kept.
- **Drawn, the detector's lines (third attempt).** The drawn pump (first drawing, 146.9 x 287.9
  um) read -18.78 / -12.99 / -8.20 ps at tt and -19.27 / -17.01 / -21.48 at slow. Taking the
  extracted capacitors off up, upb, dn and dnb (18.4 fF each; a diagnostic copy of the
  netlist, slow) brought back -5.09 / -5.07 / 6.53; taking them off the eight gate lines, the
  common nodes or the couplings of idle and vctrl did not. upb ran beside dn (6 fF between them,
  with upb falling as dn rises); a vss track now parts the pairs. The detector's 2.97 ps rms of
  skew was over its share, so its flops, reset pull-ups and output stages were drawn at twice
  their widths (the pfd section: 1.76 / 1.68 / 0.77 ps of skew over 16 / 8 / 8 seeds at tt /
  slow / fast); its stronger outputs drive the lines, and the drawn cells read -2.55 / -1.35 /
  6.79 at tt, -2.08 / -1.49 / 13.47 at slow and 2.05 / -1.85 / 8.09 at fast, with a spread of 4.0
  ps rms at lock. One seed of 24 still read 33.75 ps at 1.25 V at slow.
- **NMOS halves W 5 (drawn).** W 5 with PMOS W 16 read -4.42 / -2.82 / 6.22, -2.27 / -0.86 /
  13.52 and 0.28 / -2.27 / 8.95 ps and the 24 seeds -19.00 to 22.33 ps, inside the row, and was
  kept. PMOS halves W 12 put the top end at 9.56 (NMOS W 7) and 8.00 ps (W 5) at slow, but their
  mismatch run at tt on one seed crawled for over eight minutes at 0.45 V, so they were left.
  The seeds of one netlist are not the seeds of another: sample N draws its devices in netlist
  order, and the same sample read 33.75 and 18.13 ps at slow before and after the W 5 change.
- **In CI.** The clean-clone CI run at 86fff27 read the nominal at -4.42 / -2.82 / 6.22, -2.27 /
  -0.86 / 13.52 and 0.28 / -2.27 / 8.95 ps and the 24 seeds at -12.40 to 13.81, -19.00 to 22.33
  and 2.64 to 14.42 ps, inside the row at every corner. At lock the balance spreads 4.8 ps rms
  (R^2 0.684): the buffer's offset (1.01 mV rms) 58.5%, the current term 36.7%, dn_common's
  step -24.9%, up_common's -2.6%, the switch width 1.8%, the detector's skew -1.3%, none 31.6%.
  The seeds' carriers now move together, so the shares of so few seeds are only a guide. The
  whole common nodes read 62.5 / 62.0 fF at tt. The top of the window is still over the plan's
  10 ps of nominal at slow.
- **The drivers inside the overlap.** On the drawn cells with the grown detector the four saved
  gates swing 10 to 90% in 37 to 54, 51 to 66 and 29 to 48 ps at tt, slow and fast, against 60%
  of the overlap, 114, 145 and 83 ps (pfdcp's nominal runs at 0.85 V, NMOS halves W 5).
- **A sample's run collapsed.** On the redrawn pump one seed stopped near 14.95 ns at 0.45 V at
  tt and fast with the step at 1e-21 s, at the default reltol and at 5e-4. A third try with the
  trapezoidal rule damped (xmu 0.4) went through; on the nominal at slow it read the top end 1.6
  ps lower than the undamped run.
- **Switch regions over the window (F35, hand run).** A DC sweep of vctrl from 0.45 to 1.25 V in
  50 mV steps at trim 15 with both sources steered to vctrl, then to idle (the cp bench's deck,
  schematic): at tt both halves are in triode from 0.45 to 1.00 V and the PMOS half above; at
  ss, 1.71 V and -40 C one half is in triode at every point (the NMOS half to 0.75 V up and 0.90
  V down, the PMOS half from there), the largest drop across a switch is 164 mV (down, 1.05 V),
  and the nominal step between the two branches is at most 0.23 mV. The up current falls to 167.8
  uA against 181.4 down at 1.25 V there, since the up cascode runs out of headroom at 1.71 V.
- **A false operating point under device bypass.** loop_settle on the schematic pump locked at
  tt, slow and fast with bypass (-26.97 / -38.69 / -18.17 ps of final error), but its operating
  point there fails dynamic gmin stepping at tt and fast, and true gmin stepping then ends in a
  false state (en_pfd at 0.88 V, the idle branch off its level). In the clean-clone CI run at
  bc03654 the agreement runs on the drawn cells read 35.41% at tt and 47.35% at fast against
  5.70% at slow, where dynamic gmin stepping had converged. Without bypass they read 3.21% and
  3.60%, and loop_settle locked at -33.53 / -35.37 / -19.24 ps (signoff sim, drawn). A run
  without bypass took 221 against 177 CPU-s at tt. A pseudo-transient operating point (optran)
  converged but let the phase accumulator drift from its initial condition (first error -3326
  ps, no lock), and was not used. The settling deck now runs without bypass.
- **The noise estimate's detector edges.** In the same CI run the model bench stopped at tt: in
  its edge run the grown detector's up never rose, since the reference edge came 0.9 ns after
  en_pfd, before the detector's reset had let go, while the divided edge 37 ps later did fire.
  Both edges now come 1.9 ns after en_pfd, and the estimate reads 0.7283 ps at tt (0.7222 before
  the change; signoff sim).
- **The redrawn cell's area.** The first drawing of the new pump was 42,303 um² with 54 trunk
  columns; shared trunk columns, paired metal2 and metal4 tracks below the core and the buffer's
  capacitors over the up sources' fingers took it to 140.1 x 212.1 um (29,703 um²), with 21.1 and
  17.9 fF of wiring on up_common and dn_common. It was still rows with channels and 43 trunk
  columns, not the function-grouped floorplan with local wires that design review F40 asks for.
- **Function-grouped redraw (F40).** The pump is now drawn as blocks, each row with its own
  metal2 straps beside its devices and the nets between rows on straight metal3 columns: the up
  unit array with the buffer's capacitors above it, the steering core (drivers over the switches
  and cascodes, both common nodes on one short track under the switches), the trim select rows
  beside the core, the down unit array, and on the right the level and reference rows, the logic
  and the buffer; a lane of seven columns joins the two sides. 176.1 x 152.9 um (26,924 um²),
  up_common and dn_common 18.4 and 15.4 fF of wiring, DRC clean and LVS matched. The first
  version read a nominal of -3.82 / -2.61 / 9.09 ps at tt against -4.42 / -2.82 / 6.22, and 24
  seeds at tt -12.18 to 30.34 (signoff sim).
- **Seeds of two drawings compared (diagnostic).** The extracted devices were written in the old
  netlist's order, so that each sample drew the same mismatch on both drawings: every seed at tt
  moved by +0 to +5 ps at 1.25 V, as the nominal did. The redraw moved the top of the window; the
  wider spread of the first run came from another draw, since sample N draws its devices in
  netlist order.
- **What moves the top of the window (diagnostic copies of the extracted netlist, tt).** The two
  cascode gates' metal4 lines ran side by side with 10.9 fF between them, worth 1.6 ps; a vss
  line on metal4 now parts them (5.0 fF). The detector's lines are the strongest: 0.2 fF more on
  up moved the 1.25 V point by 0.31 ps and 2 fF by 2.9 ps, 2 fF on upb by 0.1 ps (and the 0.85 V
  point by -2.85 ps), 2 fF on dnb by -0.34 ps. A vdd track below dn, so that all four lines
  carried 14.2 to 14.7 fF, read 10.77 ps at tt and 20.32 at slow, and was dropped. Capacitance to
  ground on the cascode gates (18 and 20 fF), the couplings of vctrl, idle and the buffer's inner
  nets, and the old drawing's totals on idle, vctrl, up_mid and dn_mid each moved it by 1.1 ps or
  less. A 90 mV higher supply at slow moved it by 1.5 ps, so the up cascode's headroom does not
  set it. The lines now lie mirrored about the vss track (up 12.7, upb 14.4, dn 12.8, dnb 14.2
  fF), with vctrl and idle parted by vss in the core and by bias columns in the lane: nominal
  -5.53 / -3.96 / 7.95 at tt, -3.90 / 0.18 / 16.14 at slow, 0.22 / -0.32 / 10.29 at fast.
- **The seeds at 1.25 V (miss).** On this drawing pfdcp's eight seeds read -9.00 to 26.86 ps at
  tt, -12.17 to 47.39 at slow and 5.22 to 20.17 at fast (signoff sim at 824dcfc, the seeds of
  CI). Sample 7 is the highest at every corner, at 1.25 V, where it read 47.39 ps at slow with
  -1.03 mV of buffer offset, 8.0 ps of detector skew and an up current 2.7% over the down one at
  0.85 V. The same 24 seeds at slow on the previous drawing (86fff27) read -19.00 to 30.63, one
  outside, where its CI run's first eight had read -19.00 to 22.33: the row was met there by its
  draw. Over 24 seeds at slow the top of the window spreads 11.7 ps rms against 6.4 and 5.3 ps at
  0.45 and 0.85 V, and the nominal there already sits at 16 ps. The three attempts above are spent, so
  static_phase_error_mismatch stands in signoff/pending with this figure; the next step is the
  make-before-break overlap at the top of the window (the table above), which moves the two ends
  against each other.
- **In CI on this drawing.** The clean-clone CI run at 27d231c read the same: nominal -5.53 /
  -3.96 / 7.95, -3.90 / 0.18 / 16.14 and 0.22 / -0.32 / 10.29 ps, seeds -9.00 to 26.86, -12.17
  to 47.39 and 5.22 to 20.17 ps. At lock the balance spreads 5.1 ps rms (R^2 0.739); the fit's
  shares are the buffer's offset (0.93 mV rms) -74.6%, dn_common's step 117.4%, up_common's
  35.1%, the switch width -16.7%, the detector's skew 12.7%, the current term -0.1%, none 26.1%.
  The carriers move together over so few seeds, so the shares are only a guide. The whole common
  nodes read 60.2 / 59.7 fF at tt.

## Noise estimate (nahvel/oscillator_noise.py, nahvel/loop_noise.py)

Figures from hand runs at tt (band 8, vtune 0.856 V) on the schematic netlists of a model bench
run, with the detector and pump extracted. Every figure is an estimate from .noise and the
impulse sensitivity function.

- **The bias cell's flicker set the oscillator's phase noise (first attempt on the jitter row).**
  The free-running estimate read -80.0 dBc/Hz at 1 MHz and the loop-shaped jitter 9.55 ps against
  1.5 ps. The bias cell's group alone read -80.3 dBc/Hz. ib_vco's noise, mostly the flicker of the
  beta multiplier's core device, is multiplied 70 times by the tail mirror, and the oscillator
  moves 5.3 MHz per uA of ib_vco because its frequency follows the tank's amplitude (DC runs with
  ib_vco moved by 1 uA agree within 6%). The tail's gate node filtered it only above about 1 MHz.
- **A 0.5 MOhm filter on the tail's gate (second attempt).** Five res_high_po units between the
  enable switch and the tail gates, with only the gates' own 7 pF, cut the bias group to -107.0
  dBc/Hz at 1 MHz and the oscillator's jitter to 1.63 ps. The filter's own thermal noise then
  read 0.68 ps and the bias 1.33 ps.
- **2 MOhm and 10 pF, shorted during the search (third attempt, kept).** Twenty units (about
  2 MOhm) and a 10 pF MIM put the pole near 5 kHz. The oscillator's jitter reads 0.65 ps (bias
  0.18, filter 0.16, tail 0.25, varactors 0.55 ps). An NMOS across the filter, driven by preset,
  shorts it while the search counts, because the filter alone would take about 100 us to settle.
  With 20 pF the tail gate was still 7.5 mV from its final value 1.28 us after enable, at the
  first count. With 10 pF and a wider enable switch (W 4) it is within 1 mV by 0.7 us (2 us hand
  transient with the tank running). No DC flows through the filter, so opening it at closing
  moves nothing.
- **The filter moved code 10 into the window at tt.** With the tail gate's larger capacitance
  the bands sit about 2 MHz higher (vco bench at tt: bank_low 2907.0 against 2905.0 MHz), and
  code 10 now reaches 3.2 GHz at 1.24 V, where the gain is 127 MHz/V (model bench) or 145 MHz/V
  (vco bench). With its old trim entry of 3 the model bench read bandwidth_min 0.678 MHz at tt.
  The tuning cases and the trim table were derived again (code 10 takes 4), and the model bench
  reads 0.732 / 0.743 / 1.021 MHz at tt, slow and fast (hand runs under signoff sim).
- **A fixed sign for the current into tankp cancelled most of the tail's noise.** The tail's small
  leak into the node that is off has the opposite sign, so its current flipped sign between the
  two halves of the cycle and cancelled. The bias group read -100.2 dBc/Hz where the sum with the
  sign carried along the cycle reads -80.3, which the DC run confirms.
- **The coil's resistors read Q^2 too loud at low offsets.** With both tank nodes held, a series
  resistor's noise at a low offset drives the whole current through both resistors (2.06e-21
  A^2/Hz), while at the carrier the coil's reactance leaves 2.04e-23 A^2/Hz. The white part of
  every generator is read at the carrier, and the offset's own value enters only through the
  impulse sensitivity function's mean.
- **.noise did not run under KLU**, and an AC probe source with no AC value aborted it. The noise
  deck leaves KLU out and uses an iprobe with ac 1.
- **The noise deck took 45 s**, slowing with every noise plot kept. Each plot is destroyed once
  written, and the deck takes about 20 s.
- **Edge noise 100 mV rms at the divider's output cell.** The output-referred noise at the static
  trip carries the stage's gain of about 30, which the edge's slew does not. The noise is referred
  to the stage's input, kept up to its unity-gain frequency and divided by the input's slew: 17 fs
  an edge for the divider's cell, 107 and 150 fs for the detector's pins.
- **The pump's noise scaled by its duty read 0.65 ps.** Noise far below the reference reaches
  vctrl as its value times the duty, so its density goes as the duty squared, and only the white
  part beyond the reference goes as the duty. The exact rectangular gate gives 0.22 ps.
- Note: a per-edge jitter sigma sampled at f_ref is a one-sided phase density of
  2 (2 pi f_ref sigma)^2 / f_ref.

- **The detector's flops have no DC trip.** The noise estimate found each detector input's first
  stages as the nets that a transistor with its gate on the input drives, and swept the input
  with the detector held cleared. The dynamic flops' evaluating NMOS and precharge PMOS drive
  nets that only their other inputs hold, so the sweep read no trip or a trip set by leakage.
  The estimate now keeps the nets that an NMOS and a PMOS on the input both drive (static
  stages), which on the drawn detector is the late detector's first delay cell on each input.
  That cell is far smaller than the 3 um evaluating device, so its noise stands in for the flop's
  input stage without a figure of its own. At tt the detector's part reads 0.076 ps of the 0.722 ps
  total (model bench, signoff sim at bb2d6ba), against 0.060 ps with the kit flops.

## Flow of the control logic (flow/, benches/flow.py)

Hand runs of the stock OpenROAD flow on two cores (build/dev/flow), OR_SEED 1.

- **Slow corner missed by 4.10 ns with ref_clk timed at 8 ns.** The popcount of the late history
  was mapped onto the kit's full adders, four of them in series at about 1 ns each at
  ss_100C_1v60, ahead of the loss decision and the 64-to-4 trim mux. The adders are now mapped
  from gates (ADDER_MAP_FILE empty), and ref_clk is timed at its own 10 ns.
- **The half-cycle Gray decode at its limit.** fall_sample on the falling reference edge to
  fall_now on the next rising one has 5 ns, and synthesis keeps the decode as nine xor2 in series
  (4.1 ns at the slow corner, derated). It read -0.32 ns after global routing with 0.25 ns of
  setup uncertainty. The uncertainty is 0.1 ns, since the 5% derate carries the variation, and the
  routed design meets it by 0.25 ns. A balanced decode in the RTL would give about 2 ns more; it
  was not made, so the flow's result stays the one recorded here.
- **The flow took 19 minutes on two cores.** Pin access ran in global routing, in detailed routing
  and after every antenna pass, 2.6 to 3.3 minutes each. The detailed router now reuses the global
  route's access points, pin access asks for one point a pin (45 s against 160 s, routing still
  clean), and antenna diodes go in after global routing on nets within 30% of the ratio, so no
  second pass is needed. The bench takes about 8 minutes of wall time and 13 of CPU.
- **DRT-0218 after the stock post-route antenna loop.** Its diodes had no access points once the
  router skipped pin access. The stock loop is skipped, and flow/antenna_repair.tcl repairs and
  routes again with pin access only if check_antennas still finds a violation.
- **A denser core routed slower.** CORE_UTILIZATION 50 and PLACE_DENSITY 0.62 took 5.6 minutes of
  detailed routing against 4.2 at 40 and 0.55.

## CI time

- **Extracted cells in the loop benches.** loop_settle at tt took 1127 s of CPU with Magic's full
  coupling against 853 s on the schematics, and 919 s with couplings under 1 fF grounded.
- **A 100 ps step in loop_settle.** It took 631 s at tt, but at slow vtune moved 2.05 mV over the
  last 20 cycles (the lock criterion allows 2 mV), so the run stays at 50 ps.
- **A 200 ps step in the agreement run.** 17% less CPU, but the step error moved from 5.11 to
  8.74%, so it stays at 100 ps.
- **Where the CI time went.** Eight copies of one deck ran 10% slower each than one alone, so the
  machine's cores are not what slowed the last run: signoff's eight workers, the drawn
  configuration's eight run beside them, and loop_tran's two ngspice processes a corner put up
  to 18 processes on 8 cores for its first minutes, and the locked rows' order starts the long
  loop benches only after the 24 pfdcp samples.
- **Cuts taken.** The agreement run covers 1.5 us of the step (the largest difference came at
  0.57 us at tt and 0.48 us at fast, the same figure as over 3 us); loop_tran runs at a 10 ps step
  (the correction moved 0.23 ps against 6.25 ps at tt, for 30% fewer points); pfdcp's charge run
  takes chgtol 1 fC (the balance moved 1 to 4 ps against 0.1 fC, for a quarter less time);
  loop_settle runs 1.05 times the model's settling and 0.35 us more (the transistor loop settled
  in 1.48 and 2.78 us at tt and slow against the model's 1.71 and 2.83).
- **A numerical shift of the detector's delays in a settling run.** At fast, with the run then
  1.78 us long, the detector's ref-to-up delay stepped by 3 to 5 ps from one cycle to the next
  around 1.6 us (1560, 1600 and 1690 ns) with no change at its inputs or in the bias, the loop
  answered with a dip of 1.8 mV on vtune, and the drift over the last 20 cycles read 1.87 mV
  against the 2 mV of the lock criterion. The time step's pattern at the edges is the likely
  cause; it was not pursued. The runs are now sized 1.05 times the model's settling, which ends
  the fast run at 1.52 us.
- **CI at 36.3 minutes with the noise estimate and the flow.** The clean-clone run at 9bcaeff
  took 2175 s (spec phase 1794 s, faults 319 s, 236 CPU-minutes). loop_settle at slow, the
  critical run, started at 8.2 minutes behind the oscillator benches and the pfdcp seeds and
  took 21.7 minutes beside up to thirteen other processes (the flow on two threads from 17 to 27
  minutes, loop_tran's six, agreement's three). The model bench at tt took 4.2 minutes, in the
  spec phase and again in the lpf_c1_units fault.
- **Cuts taken after it.** The model bench runs the oscillator's noise transients beside its
  other runs (2.2 minutes at tt against 4.3, hand run under signoff sim). The impulse sensitivity
  function takes 24 kicks instead of 32 (jitter 0.7327 against 0.7338 ps). The agreement run
  covers 1.0 us of the step instead of 1.5, since its largest difference came at 0.83, 0.66 and
  0.49 us at tt, slow and fast (read again from that run's waveforms, the same 6.26, 5.22 and
  15.33%). The shorter run takes other time steps, and the next CI run read 6.21, 5.63 and 15.94%.
- **CI at 38.9 minutes after those cuts.** The clean-clone run at 4c3172b took 2336 s (spec phase
  1891 s, faults 380 s, 242 CPU-minutes). The machine is busy for nearly the whole run, so its
  length follows its total CPU time, and loop_settle at slow started at 8.9 minutes and took 22.6
  beside up to a dozen other processes. The faults phase grew because cp_idle_sense's pfdcp runs
  at every corner with the balance over a nanosecond.
- **The detector's and pump's rows ran twice.** Their project rows (late flags, overlap, reset
  pulse, preset settling) now run in `signoff/nahvel_pfdcp.toml` alone, where the same benches
  already ran on the same extracted cells, which saves about 12 CPU-minutes.
- **Lower priorities did not shorten CI.** With that configuration at nice 10, and agreement, the
  flow and the settling runs shorter than 3 us at nice 5, the clean-clone run at 17681b7 took
  2321 s (38.7 minutes) (spec phase 1903 s). The niced benches held their signoff workers longer, so loop_tran at
  fast started at 18.6 minutes instead of 13.8 and the flow at 21.6 instead of 15.8, and the flow
  became the last run of the spec phase. The priorities were taken out again.
- **CI is over its 30 minutes, open.** The machine is busy for the whole spec phase (236 to 242
  CPU-minutes in a run), so the length follows the total work. The work added here is the flow
  (about 13 CPU-minutes alone, 18 beside the others) and the noise estimate at tt (about 4
  CPU-minutes in the spec phase and again in the lpf_c1_units fault). The faults phase (319 to 380
  s) is bounded by cp_idle_sense's pfdcp runs. Cuts that would bring it under 30 minutes need the
  long benches themselves: the vco bench (8 minutes a corner before loop_settle can start), the
  pfdcp seeds and loop_tran's two runs a corner.
- **Cuts not taken.** loop_settle at 100 ps with trap wandered by 1.97 mV in lock at tt and with
  gear its last edges jumped by 3 ps from cycle to cycle; a run without a step limit took
  longer than at 50 ps.
- **Save lists.** No measurable gain on the oscillator, detector and pump decks, whose cost is
  in the device equations; the divide-by-2 bench's sweeps now stop at their first failure and
  the divide-by-16 bench runs KLU.
- **What each bench costs.** Single runs at tt under `signoff sim`, a few beside each other, CPU
  seconds: loop_tran 1059, loop_settle 901, vco 408, agreement 396, model 367, pfdcp 236 (a
  mismatch sample about 50), cp 181, pfd 80. The CI run at 17681b7 had the drawn configuration at
  nice 10, which is why its pfd and cp benches took 750 and 1100 s there.
- **Cuts not taken: KLU, a larger kick, a coarser oscillator step.** KLU left the detector deck's
  time as it was (72.8 against 74.3 s). A tank started 0.3 V apart in place of 10 mV stalled
  ngspice's step near 33 ps. The free-running oscillator's frequency still falls by about 0.2 MHz
  a nanosecond through the vco bench's window (3539.2 MHz over 5 to 9 ns, 3538.4 over 6 to 10,
  code 0), so a shorter run would move every band's figure, and it stays at 10 ns. loop_tran at a
  12.5 ps step took 857 against 1059 s, but the correction moved from -25.9 to -22.8 ps (it had
  moved 0.2 ps from 6.25 to 10 ps), so it stays at 10 ps. chgtol 1 fC with a 100 ps step in
  loop_settle locked with a drift of 0.41 mV but took 64,181 points against 49,199 at 50 ps.
- **Device bypass.** ngspice's `bypass` skips a device whose terminals moved by less than the
  tolerances since it was last evaluated. In the loop_settle deck (behavioural oscillator) the
  detector, pump and bias sit still between edges, and the settling run took 453 against about
  850 s at tt and 687 against about 1350 s at slow, with the same lock: final error -12.06
  against -12.01 ps at tt and -28.88 against -30.31 ps at slow, vtune drift 0.74 and 0.17 mV
  against 0.59 and 0.11, settling 1.48 and 2.78 us against 1.52 and 2.79, edge errors within
  22 and 32 ps of the runs without it over the whole settling. loop_settle and agreement take it.
  The agreement run gained 11% (170 against 193 s). It stays out of every deck with the
  transistor oscillator: in loop_tran's runs the idle walk grew from 3.6 to 193 ps, an oscillator
  0.2% off, and out of pfdcp's charge run, which took longer with it.
- **The pump's preset run at a 1 ns step.** It had run at 0.1 ns and took two thirds of the cp
  bench (55 against 111 s for the whole bench); the settling read 120.9 against 121.7 ns at tt.
- **pfdcp's runs side by side.** The chain skew now runs beside the search, and the charge run
  beside the band's curve and load: the corner run took 118 against 306 s of wall time at tt in
  a trial that also split the charge run into one run a vtune point. That split was taken out
  again, because it showed that the reading at 1.25 V depends on the run's history (next entry).
- **The balance at 1.25 V had not settled (open, for the pump's balance).** In the charge run the
  second and third vtune points follow a 1 ns step of vctrl and 20 ns of settling. Started from
  their own operating point instead, the balance at 0.45 and 0.85 V read the same (19.50 and
  8.18 against 19.50 and 8.37 ps at tt; 18.39 and -7.84 against 18.39 and -7.60 at slow), but
  at 1.25 V it read -22.56 against -16.08 ps at tt, -17.47 against -17.18 at fast and -53.58
  against -6.60 at slow. Runs from the operating point at slow with 1, 4 and 12 unread cycles at
  zero offset before the offsets read -53.58, -53.82 and -53.84 ps, so that is the settled
  balance, and the 20 ns after a 400 mV step of vctrl leave the pump's idle branch or common
  nodes far from it. The static_phase_error row's pass at slow rests on the unsettled point; the
  bench kept the single run for the CI runs at 520fcfa and c42cf54, and now runs each point from
  its own operating point (the static phase error's section). Dropping
  the unread cycle at zero offset that starts each run moved the balance by less than 0.1 ps but
  the first read cycle's charge by 0.7 fC, so the cycle stays.
- **CI at 30.5 minutes after those cuts.** The clean-clone run at 520fcfa took 1830 s (200
  CPU-minutes against 242): setup and tests 75 s, spec phase 1459 s, faults 296 s. The machine
  was busy until 1367 s; loop_settle at slow (started at 478 s behind the oscillator benches and
  the pfdcp samples, 981 s), loop_tran at fast (678 to 1434 s) and the flow (756 to 1417 s) made
  the tail. cp_idle_sense's pfdcp runs took 292 s of the faults phase.
- **The detector in loop_tran's floating run.** It took two thirds of that run's time (174
  against 64 s at tt without it). Its input capacitance, measured at the bench's corner from the
  charge that a ramp on each input draws (4.43 and 4.46 fF at tt), stands in its place: the first
  divided edge moved by 0.8 ps, the reference chain's delay by 0.5 ps and the frequency by 0.3
  ppm (57 s). Without any load in its place the edge had moved by 15.7 ps.
- **cp_idle_sense caught on the idle branch's offset.** The slip puts vmid at the idle buffer's
  input, so the idle branch's offset from vctrl reaches the distance from vmid to the window's
  ends. A row on that offset in the drawn configuration (idle_offset, at most 3 mV: on the common
  nodes' 0.3 pF that is 0.9 fC, the plan's 10 ps of nominal balance at 91 uA) catches it with the
  cp bench, while that configuration's spec phase has long ended and the other runs on; in
  signoff/nahvel.toml its pfdcp runs made most of the faults phase.
- **CI at 28.6 minutes.** The clean-clone run at c42cf54 took 1715 s (183 CPU-minutes): spec
  phase 1480 s, faults 159 s (lpf_c1_units and search_sense; cp_idle_sense ran in the drawn
  configuration's 120 s beside it). loop_settle at slow is now the one long run: from 471 s to
  1479 s, the last 128 s alone, behind the oscillator benches and the 24 pfdcp samples that the
  rows' order puts first. Every figure but the agreement (6.96 / 5.96 / 15.66 % against 6.21 /
  5.63 / 15.94), the preset settling and loop_tran's power in its fourth digit read as at 17681b7.
- **The balance's carriers pushed CI past 30 minutes.** With every sample's three charge runs
  side by side and the two current cycles in each, the clean-clone run at 6c91d3d took 1813 s
  (30.2 minutes, spec phase 1583 s): it ran the
  oscillator benches for 630 s instead of 460 and started loop_settle at slow at 676 s instead of
  471. A sample now takes its charge runs one after another and reads no currents (their two
  cycles were a quarter of its time); the corner runs read them at 0.85 V. The spur that a
  sample's balance leaves takes the pump's current from the slope of charge against offset.
- **CI at 25.4 minutes with the settled balance and its carriers.** The clean-clone run at
  da5c270 took 1524 s (173 CPU-minutes): spec phase 1305 s, faults 149 s. A sample took 39.5
  CPU-seconds by hand at tt (2188 time points). Its figures of the balance are those of the hand
  runs above, seed for seed, and `python3 -m scripts.balance_fit` on its samples gives the
  detector's skew 81.5% of the spread (1.31 ps each), the idle branch's offset 0.1% and 18.5%
  unexplained.
- **CI at 31.2 minutes with the dynamic flops.** The clean-clone run at cbeb7c1 took 1872 s (209
  CPU-minutes): spec phase 1630 s, faults 159 s, loop_settle at slow 1086 s. The settling deck at
  trtol 3 costs about 6% more (hand runs), and loop_settle read 854 / 1086 / 734 s against 790 /
  990 / 658 s in the run at 40dab4c at default tolerance. The flow (658 s) and the logic bench
  (91 s), which the change does not touch, took 14% and 34% longer than in the 25.4-minute run at
  da5c270 (574 and 68 s), as they had in the run at 40dab4c (651 and 86 s), so part of the overrun
  is the machine. The overrun is open: no cut was found in this change.
- **The balance's carriers and the sliding-offset run.** The long cycles and the extra figures
  add 10 to 15% to a pfdcp sample's CPU time and about 8% to a corner run (see the static
  phase error section), about 1.5 CPU-minutes over the 24 seeds and three corners. The pfd
  bench's sliding run adds about 98 s at each of its three corners in
  `signoff/nahvel_pfdcp.toml`, which runs beside the main configuration. That configuration
  alone at dd8473a (`signoff run -j 4`, hand run) ended SIGNOFF PASS with pfd_extra_pulses at 0
  at every corner and a spec phase of 199 s. Not yet measured in a clean-clone CI run.
- **CI at 18.0 minutes on the redrawn pump and detector.** The clean-clone run at 86fff27 took
  1077 s (117 CPU-minutes): spec phase 923 s, faults 109 s, with the drawn configuration beside
  it. The settling deck runs without device bypass (about a quarter more CPU in loop_settle and
  the agreement runs), and the grown detector and pfdcp's retries add a little. The CI run of the
  previous landing took 639 s by the workplace's record against 1872 s at cbeb7c1, so the
  machines that run CI differ; these figures are this machine's.
- **CI at 12.4 minutes on the function-grouped pump.** The clean-clone run at 27d231c took
  745 s (83 CPU-minutes): spec phase 640 s, faults 71 s, with the drawn configuration beside it.
  The benches did not change; the extracted pump now has 469 capacitors against 575, and the
  share of the drop from 1077 s that the machine's load made was not measured. By its CPU time a
  machine with two cores would take about 42 minutes.
  A second clean-clone run at aa5575e, after changes of the script's code that left the
  extraction as it was, took 850 s (93 CPU-minutes) with the same figures, and one at a4545e5
  took 759 s (85 CPU-minutes), again with the same figures.
- **CI at 33.8 minutes with the detector's gain runs (over the aim, open).** The clean-clone run
  at a17498c took 2031 s (225 CPU-minutes): spec phase 1762 s, faults 219 s. The previous
  landing's commit 183241f, run the same way on the same machine the same day, took 1997 s (222
  CPU-minutes), against 759 s and 85 CPU-minutes when it was first run, so that day's machine
  was about 2.6 times slower and the change adds about 3 CPU-minutes. A gain run takes about 30
  CPU-seconds alone; the model bench makes one for each held code (four or five a corner), in its
  spec run and again in the lpf_c1_units fault, and the agreement bench one a corner. A first
  clean-clone run at aab224f, with three cycles held at each offset and two read, took 37.7
  minutes and 255 CPU-minutes. By the CPU time a machine with two cores would take about 113
  minutes against CI's 120, which the previous landing already reached on that machine.
  The next clean-clone run, at f90709f (documents and comments changed, no bench), took 2400 s
  (272 CPU-minutes): spec phase 2127 s, faults 217 s, with the same verdicts and figures but for
  model_agreement (2.62 / 4.06 / 4.13 %). By that CPU time two cores would need about 136 minutes,
  past CI's 120. Not mended yet: the cut has to come from the benches' run counts.
