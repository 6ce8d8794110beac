# Reference-domain logic

The logic runs on ref_clk at 50 MHz and closes the frequency loop around the ring. It retimes
the ring's Gray count, accumulates the count error e = sum(N - count), filters it into the DAC
code and runs the start-up sequence and the modes. It is synthesisable SystemVerilog under
`rtl/`, one module a file, with shared encodings in `aclk_pkg`.

| Module | Function |
|---|---|
| sync2 | Two-flop retimer of g[4:0], Gray to binary, count per reference cycle modulo 32 |
| refmon | Loss-of-reference monitor on g[0] |
| pi | Reciprocal of K, two-gear PI filter with the code floor, integrator slots for the droop freeze and the surge restore |
| lockdet | Lock qualifier, loss of lock, gear rule, droop freeze and surge detection |
| feed | Points of the DAC search and the code feed-forward of a ratio change |
| regs | Register port, sticky flags |
| seq | Sequencer with the band, DAC and gain searches, warm start, modes, relock and the ring controls (sel_req, start, cnt_rst) |
| aclk_logic | Top level with a reset synchronizer (asynchronous assert, release after two ref_clk edges) |
| clock_gate | Latch-based clock gate, the kit's sky130_fd_sc_hd__dlclkp_1 in synthesis |

aclk_logic has one parameter, BIAS_CYCLES, the length of the BIAS state in reference cycles.
The product value is 32. Transistor benches that start the bias at its DC operating point may
build the logic with a few cycles and must say so.

## Wait after reset

The registers are held in reset until the second rising edge of ref_clk after rst_n rises, and
a write made before then is lost. Software must leave at least three ref_clk cycles (60 ns)
after rst_n rises before its first write, or poll ID until it reads the version (ID reads 0x00
while the registers are held).

## Ports of aclk_logic

| Port | Direction | Function |
|---|---|---|
| ref_clk | in | 50 MHz reference |
| rst_n | in | Reset, active low |
| g[4:0] | in | Gray count of ring edges |
| reg_we, reg_addr[3:0], reg_wdata[7:0] | in | Register write port |
| reg_rdata[7:0] | out | Register read data, one ref_clk edge after the address |
| code[7:0] | out | DAC code, 0 fastest, 255 slowest, 255 from reset |
| sel_req[2:0] | out | Band request, one-hot or 000 |
| start | out | One reference cycle of start pulse after sel_req is loaded |
| cnt_rst | out | Gray counter reset, high in RESET |
| lock | out | Lock flag |

sel_req, start and cnt_rst come straight from flops so that no decoding glitch reaches the
select flops of a running ring.

## Count path and latency

The first retimer flop samples g at reference edge k, the second holds it at k + 1, and the
count of the window that closed at k is formed from the second flop. The filter register takes
it at edge k + 2, so the code applied in the window after k + 2 answers a window that closed two
edges earlier. With the DAC and its 3 ns RC this is the three cycles of latency that the gains
were designed for.

## Registers

| Addr | Name | Bits | Access | Reset | Contents |
|---|---|---|---|---|---|
| 0x0 | ID | [7:0] | R | 0x02 | Version |
| 0x1 | CTRL | [1:0] | RW | 0 | Mode: 0 locked, 1 hold, 2 stopped. A write of 3 is refused and the mode kept |
| | | [2] | W1 | 0 | Warm start. Reads 1 until the sequencer takes it |
| | | [3] | W1 | 0 | Clear the sticky flags. Reads 0 |
| 0x2 | RATIO | [4:0] | RW | 16 | N, 8 to 16. Other values are refused, set bad_ratio and keep the old ratio |
| 0x3 | BAND | [1:0] | RW | 0 | Warm-start band, 0 is 7 stages, 1 is 5, 2 is 3. Reads the band in use. A write above 2 is refused |
| 0x4 | CODE | [7:0] | RW | 128 | Warm-start code. Reads the code at the DAC |
| 0x5 | GAIN | [7:0] | RW | 64 | round(K x 1024), K in counts per reference cycle per LSB. Written by the gain search, and by software for a warm start. Values below 16 are used as 16 |
| 0x6 | STATUS | [0] | R | 0 | lock |
| | | [1] | R | 0 | lol, sticky |
| | | [2] | R | 0 | lor, sticky |
| | | [3] | R | 0 | cal_fail, set while the sequencer holds a failed calibration |
| | | [4] | R | 0 | droop, sticky, set by every freeze |
| | | [5] | R | 0 | bad_ratio, sticky |
| | | [6] | R | 0 | range, sticky, set when the loop runs with the code at the floor or at 255 |
| 0x7 | STATE | [3:0] | R | 0 | Sequencer state |
| | | [4] | R | 0 | Narrow gear |
| | | [5] | R | 0 | Freeze active |
| | | [6] | R | 0 | Freeze disarmed after a timeout |
| | | [7] | R | 0 | Pre-droop state kept after a timeout |
| 0x8 | FREEZE_MAX | [7:0] | RW | 255 | Longest droop held frozen, in reference cycles from its first freeze. 0 turns the freeze off |

The state has its own register because STATUS has no room left for it. A sticky flag that is
set on the same edge as a clear stays set.

## Sequencer

| Code | State | What happens |
|---|---|---|
| 0 | RESET | cnt_rst high, ring stopped |
| 1 | BIAS | BIAS_CYCLES cycles (32) for the bias to start, ring stopped |
| 2 | BAND | Band search at code 255 |
| 3 | DAC | Code search in the chosen band |
| 4 | GAIN | K from two 64-cycle counts 32 codes apart, checked and measured again when it fails |
| 11 | DISCARD | e held at 0 for two retimed counts, and until the gains are ready |
| 5 | ACQUIRE | Wide gear |
| 6 | LOCKED | Narrow gear |
| 7 | HOLD | Code held, lock low |
| 8 | STOPPED | sel_req 000, code held, lock low |
| 9 | RING_STOP | Warm start: presets loaded, sel_req 000, one cycle |
| 10 | RING_START | sel_req = 1 << BAND and start high, one cycle |
| 12 | FAIL | Calibration failed, the nearest end code held, lock low |
| 13 | FEED | One cycle after an accepted RATIO write, code fed forward |
| 14 | LOST | Reference back but refmon still shows its loss, code held |

A cold start runs RESET, BIAS, BAND, DAC, GAIN, DISCARD, ACQUIRE and LOCKED. Every trial of the
searches changes the code or starts the ring on one edge, ignores the counts sampled on the next
three edges and adds up the counts of the following windows, 8 for a band or DAC trial and 64
for each gain count. The first window counted is the first that opened after the change.

- BAND tries band 2 (3 stages) first. Each try clears sel_req for one cycle, which stops the ring
  on its next edge, then raises start with the band's bit for one cycle, so a band change never
  happens on a running ring. A band is taken when its 8-cycle count at code 255 is at most
  0.9 x 8 N. Otherwise the next slower band is tried. Band 0 is used when no band qualifies.
- DAC continues in that band from code 223, the count at 255 being the band's own. It steps
  down by 32 until the count reaches 8 N and then halves the step on each trial, moving up
  after a count at or above 8 N and down after one below, to a step of 1. The coarse points
  (codes 255 - 32 i, up to eight) are kept for the feed-forward.
- GAIN counts 64 cycles at the DAC result + 16 and 64 at the result - 16 (moved inside 255 and
  the floor where needed). GAIN = (difference + 1) / 2 is checked (below), written to the
  register, which is where the filter takes it from, and the filter then starts from the DAC
  result. A result that fails the check is measured again, both counts, up to three times.
- cal_fail is set when band 0 at code 255 already counts 8 N or more (code 255 held), when
  the coarse walk reaches code 0 without reaching 8 N (code 0 held) or when the third gain
  measurement fails its check (the DAC result held). The sequencer then waits in FAIL until a
  warm start, a RATIO write or the stopped mode.

A droop during one of the two gain counts skews K. The ring 10 % slow over the second count at
N = 16 read GAIN 10 against 64, and the loop then ran at several times its design gain with
cycles up to 1.1 % short in lock. Over the first count GAIN read 1.65 to 1.83 times its value
(logic bench, model, tables of run logic_model_before_tt and the typed-in rings, RTL before the
check). A result passes only if all three tests hold:

| Test | Rule | Catches |
|---|---|---|
| Chord | GAIN within a factor of 2 of 4 s, s being the rise of the 8-cycle count over the coarse step that reached 8 N. Below s = 8 only the lower bound applies. Skipped when that step aliased or ended at code 0 | A droop over the second count |
| Blocks | No two successive 8-cycle blocks of one 64-cycle count differ by more than 2 counts | A droop that starts or ends inside a count |
| Sum | The two counts add up to 128 N within 4.5 N. Applied only when the gain codes sit 16 either side of the DAC result | A droop over exactly the first count |

The chord's counts are good to one count each, so s is good to 2, a quarter of its value at
N = 8. The factor of 2 leaves room for that and for the curvature between the chord's segment
and the gain codes, which moved K by 0.81 to 1.07 times at tt. The DAC result counts N to within
one count in 8 N, and the curvature over +/- 16 codes adds about 0.6 %, so an undisturbed sum
stays within about 2.2 % of 128 N, while 10 % over one count moves it by 5 %. On the tables of
run logic_model_before_tt and the three typed-in rings, undisturbed cold starts at every N from
8 to 16 passed the check at the first measurement and locked at the same times as before it
(model).

On the behavioural ring of the tests a cold start takes 5.2 to 6.6 us from reset release to the
lock flag, with the count at most 18 a cycle (900 MHz) during the searches.

A warm start loads the band, the code, the integrator (CODE in 8.16) and the GAIN written by
software, clears the search's points and floor and takes the ring through stopped even when it
is already stopped. It is taken in every state from the end of BIAS on. One written during BIAS
waits for the end of BIAS, so the bias time is never cut short. Counted from the edge before the
sequencer takes it (cycle 0), the ring is stopped at cycle 1, the start pulse is high over
cycle 2, cycles 3 and 4 are DISCARD and the first count used, at edge 6, is of the window from
edge 3 to 4, the first that opened after the pulse. Leaving hold goes through DISCARD with e
cleared, and leaving stopped goes through RING_START first. The mode is checked in DISCARD, so a
warm start written in hold or stopped mode ends in that mode. A search runs to its end before
hold or stopped is taken.

## Ratio change

An accepted RATIO write in ACQUIRE or LOCKED moves to FEED on its edge and the new N is used
from there. The update on the write's own edge is the last at the old N. In FEED the code is
fed forward and loaded, and DISCARD then drops two counts, so the first count used is of the
window that opened on the code step. The lock qualifier restarts and the loop relocks in the
wide gear.

The feed-forward code is interpolated between the two search points whose 8-cycle counts
bracket 8 N, 32 (8 N - s_i) / (s_i+1 - s_i) codes below point i. Past the last point, or after a
warm start, which has no points, the code moves by (8 N - base) / (8 K) from the last point or
from the present integrator. When 8 N lies below the count at code 255, or an interpolation
between two points falls under the floor, the ratio is outside the band's usable codes. FEED then
starts a new band search, which takes the ring through stopped, and DAC and GAIN follow before
ACQUIRE. An extrapolation that runs past the floor or 255 loads that end code instead, because
K from a flat part of the band can overshoot a band that still reaches the ratio. If the end code
does not reach it, the pinned test starts the search once |e| passes 8 (failure note on the
ratio feed past the floor).
A RATIO write during a search restarts it, and one in FAIL starts a new search.

A write in any other state (HOLD, STOPPED, the warm start's RING_STOP and RING_START, LOST,
DISCARD, FEED) sets a pending flag, and the exit from DISCARD goes to FEED while it is set, once
the gains are ready, because the feed's extrapolation reads the divider's quotient. Leaving hold
or stopped after a write thus feeds forward like a write in lock. A search, a warm start
and FEED clear the flag. The feed's old ratio, for the extrapolation from the integrator, is the
ratio of the last feed, search or warm start, not the one before the last write. Before the
flag, a write of 11 in hold at N = 12 was lost, and the loop resumed at the old code in the wide
gear, 8 % off. It relocked 3.08 to 4.96 us after leaving hold or stopped for 11 or 10 against
1.5 us, and relocks in 0.26 to 0.28 us now (logic bench, model, tables of run
logic_model_before_tt).

Past the last point the extrapolation uses the K measured near the old ratio's code. Where the
band flattens toward code 0 it lands short, and the loop collects phase in e while it walks the
code the rest of the way. Paying that phase back needs the integrator to take over the
proportional path's share of the code, which at a third of the design K took up to 5.14 us on
the typical ring of the logic bench (model, run build/signoff/logic3_1). After a feed the
sequencer therefore runs a walk, which drops the stale phase once and holds the lock flag off
until then:

- The walk ends on the update where the count has been exactly N for eight updates in a row, or
  where the 16-cycle count is at 16 N +/- 1 (lockdet's `steady`). The second test ends it when the
  wide gear's one-count limit cycle never gives eight counts of N in a row.
- On that update, with e' not 0, the sequencer asserts phase_drop. pi loads the integrator with
  the unrounded code of the update (I - Kp e'), clears e and fills the droop history with the new
  integrator, so the code does not move. lockdet starts its error history again, as after a
  freeze.
- Until the walk ends the lock flag is held off (`lock_wait`). A walk that meets neither test
  ends after 64 updates with e kept. A search, a warm start and leaving ACQUIRE end it as well.

The frequency is the loop's aim, and the phase against the old ratio carries no meaning for the
new one. Note that a drop moves the integrator by Kp e, which is 3.3 codes for each count of e
when GAIN holds a K of 0.043 counts an LSB.

The lock flag waits because a ring 1 to 2 % off N keeps every count within one of N and passes
the lock qualifier. In ratio 11 to 14 on the tables of run logic_model_last_tt the fed code ran
1.4 % slow, the flag came 8 updates after the feed, and the freeze that it armed took the rest
of the pull-in for a droop. It restored the fed code every 20 cycles until FREEZE_MAX ran out,
and the relock took 4.78 us (logic bench, model, RTL of commit 8fc2ef9). With the walk it takes
0.56 us, and the lock flag after a feed comes about 16 updates after it instead of 8 (failure
note on the lock flag during the walk after a ratio feed).

## Loss of reference

refmon keeps a 3-bit Gray count of reference edges. Two flops clocked by g[0] sample it. g[0]
rises every 4 ring edges, a quarter of a reference period at N = 16 and half of one at N = 8, so
the sampled count moves by 0 or 1 a sample. The ring-side loss flag is set after 12 comparisons
in a row with no change and cleared by the first change. These flops are reset asynchronously
by rst_n, because g[0] stops with the ring. lor reaches the reference domain through two flops.

The number of comparisons is a trade between two limits:

- Detection. The last reference edge is followed by a sample within 4 ring edges, two more
  samples pass the sampling flops, and 12 comparisons follow, 60 ring edges in all. That is 7.5
  reference periods at N = 8 and 3.75 at N = 16.
- False alarms. Thirteen equal samples span 48 ring edges, so only a ring above 48 counts a
  reference cycle can fit them between two reference edges. The fastest band of the fast ring
  in the tests reaches 44.

The first design sampled on g[4] (every 32 ring edges) and needed 4 unchanged samples, which gave
12.1 to 14.0 reference periods at N = 16 and 24.0 to 26.2 at N = 8 in the refstop cases. Note
that g[3] of a 5-bit Gray count also rises only once every 32 edges, so only g[2] to g[0] sample
faster.

While the reference is missing the reference-domain logic has no clock, so it stops with its
code held. When the reference returns, the two retimer flops pass lor on by the second edge,
before the count of the window that spans the gap is used, and the sequencer waits in LOST
with e at 0 until refmon sees the count move again. It then goes through DISCARD to ACQUIRE, or
restarts the search when the loss came during one. lor in STATUS is sticky.

Clearing e in LOST and DISCARD does not move the code. pi moves Kp e of the last update into the
integrator, so the loop resumes at the code it held over the gap, a hold or a stop. Dropping
Kp e instead resumed the narrow gear's lock at N = 8 one or two codes slow, and the first count
of N - 1 then met the wide Kp, 1.6 % short at tt and ss_hot (model, tables of the clean-clone CI
run of 66ad380).

After a loss that came with the lock flag set, the ring's phase against the returning
reference carries no meaning, and a count of N - 1 soon after the return is as likely as not.
The wide Kp answered it with 0.14 / N of the frequency, 1.3 % short at N = 12 on the tables of
run logic_model_after_ss_hot and 1.45 % at N = 8 on those of the clean-clone CI run of 9053cab
(model). The return therefore differs from a start in ACQUIRE in three ways:

- pi answers the first count of e' either way with the narrow Kp and the rest with the wide Kp
  (the pause relief, `pause_quiet`). It lasts until the narrow Kp takes over in lock, a loss of
  lock, a search or a warm start. A change of Kp after it moves the integrator only by the step
  in Kp times e' beyond its first count, so the gear change stays bumpless.
- The sequencer runs the walk of a ratio feed (section Ratio change), so the lock flag waits
  until the count is back at N and the phase left then goes into the integrator.
- lockdet starts its error history again at that drop.

A frequency change during the gap still gets the wide gear once e' reaches 2. Without the wait
the freeze took such a pull-in for a droop, which is why softer answers to the first counts
failed before (failure note on short cycles after a reference gap, attempts 2 to 12). A loss
that comes before the lock flag resumes in ACQUIRE as before.

### Short gaps

A gap too short to set lor gives one count of N (k + 1) modulo 32 for k missing cycles. Some of
them read plausible: 48 ring edges read 16 at N = 12 after three missing edges, which moved e by
4 and the code from 128 to 132 (1.6 % slow) and fired the freeze (logic bench, model, RTL before
the change). refmon therefore has a second ring-side flag, stale. It is set once the samples
have stayed equal over ceil(1.5 N / 4) comparisons and cleared by the next change, and it is
retimed like lor.

- A window of up to 1.5 N ring edges never sets it, which leaves room for a ring running 1.5 N
  in the loop, the plausibility limit.
- It is set within 4 (ceil(1.5 N / 4) + 2) ring edges of the last reference edge, 20 at N = 8
  and 32 at N = 16, before the return of every gap whose count reads plausible (40, 48 and 39
  ring edges at N = 8, 12 and 13). It then stands at the return edge, so the sequencer sees it
  before the gap's count is used. A gap of one edge can end before the flag, and its count of
  2 N reads implausible at every ratio.
- N reaches the ring side without retiming flops. It changes only on a RATIO write, which
  leaves ACQUIRE and LOCKED for at least three cycles, and the sequencer reads stale in those
  states only, after stale_ring has passed through its two ref_clk flops. Two g[0]-clocked
  flops used to retime N, but they ran at N / 4 edges a reference cycle for a value that moves
  only on a write, so they were removed (section on size and power).

In lock, a stale or an implausible count is dropped with the filter and the lock state held, so
the loop neither uses the count nor restarts the wide gear. Through DISCARD, as before, the wide
gear answered one count of phase with cycles up to 1.7 % off at N = 8 on the fast ring. At most
two counts in a row are dropped, because a ring held above 1.5 N keeps stale set and would keep
the lock flag with it, and the third goes through DISCARD. Before the lock flag every such count
goes through DISCARD, as an implausible count did.

## Code floor and plausibility

The counter aliases at 31 counts a cycle, so a ring running above 1.55 GHz reads slow and would
pull the code further down. Three rules guard against it.

- In the DAC search a faster code never counts less than a slower one. A trial whose count is
  below that of the fastest code known to be short of the target has aliased, and it is taken
  as too fast. When this happens the floor of the band is the lowest code with a plausible
  count, and the filter, the freeze and the surge restore never go below it. With no alias seen
  the floor is 0.
- A count below N / 2 or above 3 N / 2 is implausible, and so is one that refmon marks stale.
  It is not used. In lock the first two in a row are dropped with the loop held (section Short
  gaps). Otherwise the first one sends the loop through DISCARD with e cleared, and a second
  before a plausible count starts a new search.
- A code held at the floor with e above 8, or at 255 with e below -8, starts a new search. This
  catches a warm start preset past the alias, whose counts may read plausible (44 counts a cycle
  read as 12 at N = 16), and a band that cannot reach the target.

The floor is only found when the search sees the alias. A band whose lowest codes alias but
whose search never reaches them relies on the last two rules.

An aliased count that reads between the slower point's count and N cannot be told from a slow
one. We do not expect it with the DCO of the specification, for this reason:

- The coarse walk stops at the first count of N or more, so an alias must come within a single
  coarse step, from a count below N to one above 31. That is a rise of more than 32 - N counts
  (16 at N = 16, 24 at N = 8) over 32 codes.
- To read between the slower count c and N, the true count must also lie between c + 32 and
  N + 32, a rise of 32 counts or more.
- A DCO of at most 0.5 % a code raises the frequency by at most 1.005^32 = 1.173 over 32 codes,
  from below 16 counts to below 18.8 at N = 16 (about 0.08 counts an LSB, 2.6 to 2.8 counts a
  coarse step). Reaching 32 counts in one step needs 2.2 % a code, a K above 0.5 counts an LSB.

The test case that forces it (alias_search_hidden) uses a band 2 that gains 1.2 counts an LSB
more below code 218, 15 times the specified slope. It is kept as a listed miss. The same
arithmetic shows that the caught case (alias_search, 0.925 counts an LSB more) cannot happen
with the specified DCO either. Both guard against a DCO outside its specification. The
argument does not cover the band search, which reads each band at code 255 and would take a band
whose count there aliases.

## Loop filter and gains

Each update computes e' = e + N - count (saturated at +/-127), the integrator
I' = I - Ki e' and the code round(I' - Kp e'), both clamped to the floor and 255. A count short of N
makes e positive and lowers the code, which speeds the ring. The integrator has 16 fraction
bits because the narrow integral gain is only 0.003 to 0.05 LSB per count.

The gains are set as K Kp and K Ki, divided by the K in GAIN. A restoring divider forms
2^24 / GAIN at five quotient bits a cycle (five cycles), and one more cycle hands the quotient to
the filter, which multiplies it by the four constants. The products are not kept in flops. The
filter holds its own copy of the quotient, because the divider's register changes while a new
GAIN is divided. The divider starts whenever GAIN changes, and DISCARD waits for it, so it
delays nothing when GAIN is written before CTRL.

| Gear | K Kp | K Ki | Bandwidth | Phase margin |
|---|---|---|---|---|
| Wide | 0.140 | 0.00105 | 2.07 MHz | 65.6 degrees |
| Narrow | 0.0388 | 0.00074 | 0.500 MHz | 59.7 degrees |

These figures are a linear estimate of the RTL's constants by `tests/logic/loop_gains.cpp`,
printed by `make rtl-test`. It models the two cycles from window to filter, the code held over
a cycle with the 3 ns RC as 0.15 of it, and the filter. They are not from the model. With K off
by 10% either way the narrow bandwidth stays within 0.458 to 0.543 MHz.

The narrow gear sits at the architecture's 0.5 MHz and 60 degrees. The wide gear keeps about
2 MHz, and we lowered its integral gain below the 60-degree value (0.0031) because the
integrator then overshoots into cycles 25 to 40 of the loop run. In hand runs of the loop-run
testbench on patched copies of `rtl/pi.sv` (not kept), the worst |ferr16| over its 13 cases was
0.540% with K Ki = 0.00307, 0.475% with 0.00210 and 0.401% with 0.00105, the value kept.

A change of Kp, from the gear, from the step in lock below or from GAIN, is bumpless. On that
update the integrator takes (Kp_old - Kp_new) e' in place of its Ki e' term, so the code does not
move.

### Wide gear in lock

The freeze is armed from the lock flag, so a droop can come in the wide gear, and the gear rule
keeps the wide gear for at least 24 updates after the flag. There a one-count wobble of e, which
a ring whose phase sits at a count boundary gives now and then, moved the code by the wide Kp:

| Gear | K Kp | One count at N = 16 | One count at N = 8 |
|---|---|---|---|
| Wide | 0.140 | 0.88 % | 1.75 % |
| Narrow | 0.0388 | 0.24 % | 0.49 % |

Each adds up to half a code of rounding. The droop bench at ff_cold gave a cycle 1.82 % short
after the release from such a wobble (schematic, the clean-clone sign-off run of 90f1f25), so the
wide gear takes the narrow Kp in lock:

- With the lock flag set, once lockdet's settled test passes (the last 16 counts sum to
  16 N +/- 1 and |e'| <= 1, the test of the gear rule), the first update with e' = 0 switches
  the wide gear to the narrow Kp. Its Ki stays the wide one until the gear change.
- Because e' is 0 on that update, the bumpless rule moves the integrator by nothing.
- Loss of lock returns the wide Kp, bumpless as well. A freeze keeps the Kp in use.

With this rule the droop bench gave short_pct 0.34, 0.14 and 0.70 % at tt, ss_hot and ff_cold
(schematic, clean-clone CI run of 66ad380). With slices C and D of the dco's header on high-Vt
pfets it gave 0.43, 0.18 and 0.62 % (schematic, clean-clone CI run of 9053cab).

The settled test guards R3 of the design review. When the flag comes before the transient is
paid back (K at 0.58 of GAIN in the loop-run test), a narrow Kp from the flag on left the rest to
the integrator, and the case gave ferr16 -0.539 % and no narrow gear. A droop that comes before
the test has passed still sees the wide Kp after its release, because the freeze restarts the
history. The attempts and the model's figures are in the failure note on the wide gear's kick
in lock.

## Lock, gear and loss of lock

- Lock is set after 8 updates in a row with |e'| <= 2 and |count - N| <= 1, and not before the
  walk after a ratio feed or a loss in lock has ended (section Ratio change). An update is every
  cycle of ACQUIRE and LOCKED with a plausible count while lor is low.
- The narrow gear is taken no sooner than 24 updates after the lock flag, with the last 16
  counts summing to 16 N +/- 1 and |e'| <= 1. Before that the wide gear runs with the narrow Kp
  from the first update with e' = 0 once the same test has passed (see Wide gear in lock).
- Loss of lock is |e'| > 8 outside a freeze. It clears the lock flag, sets lol and returns to
  ACQUIRE in the wide gear with e kept.

## Droop freeze

The freeze is armed whenever the lock flag is set, in either gear, unless a timeout has
disarmed it. It fires when e' is 3 or more above any of the last W values of e. W is 16 cycles
at N = 16 scaled by 16 / N:

| N | 8 | 9 | 10 | 11 | 12 | 13 | 14 | 15 | 16 |
|---|---|---|---|---|---|---|---|---|---|
| W | 32 | 28 | 26 | 23 | 21 | 20 | 18 | 17 | 16 |

A rise of 3 counts in W cycles is 3 / (16 x 16), about 1.2 %, at every ratio. When GAIN is 128
or more (K of 1/8 count an LSB, 0.8 % a code at N = 16) the window is halved, rounded up, to the
8 cycles at N = 16 of the first design. With so coarse a code the loop's own dither swings e by
3 within 16 cycles and froze the loop over and over in the steep-band alias case. Windows above
16 updates are taken in blocks of 4 updates and are W - 1 to W + 2 long (see Histories).

When it fires, the integrator is restored to a state kept W to W + S - 1 updates back, with
S = W / 4 rounded up (4 at N = 16, 8 at N = 8), the code to that value rounded, the proportional
term is dropped and e is cleared. The restore never goes back past the update that set the lock
flag or past the first update in the narrow gear. A state from before the lock flag belongs to
the acquisition: after a relock on a flat part of band 1 at tt the tail of the acquisition fired
the freeze, and the restore put back a code 13 steps slow every 20 cycles until FREEZE_MAX ran
out (model, run model_fix1_tt, 6.38 us against 1.44 us with the fix in model_final_tt). A state
from before the gear change pairs the integrator with the wide gear's proportional term, which
the bumpless change has since moved into the integrator. In the model's case 3 a droop 30 cycles
after the lock flag of a ratio change to 16 left a cycle 1.27 % short at tt (model, the
clean-clone sign-off run of 09062ff). By our count its restore reached back past the gear
change, and the case passes with the limit (model, run logic_model_tt). While frozen e stays at
0 and the filter holds. The freeze ends on the first two-cycle count of 2 N or more.

A small deficit (1 to 3 %) lets a two-cycle count reach 2 N now and then, which ends the freeze
while the droop goes on. e then rises again within a few cycles. A freeze that comes within 2 W
updates of the end of the last one belongs to the same droop. It restores the state saved by the
droop's first freeze, not the one W back, because that may already hold some of the loop's
tracking.

FREEZE_MAX counts every update from the droop's first freeze, frozen or not. Its reset value is
255, the most the register holds. After FREEZE_MAX updates the freeze times out, also when a
freeze of the same droop was due on that update. The loop then
keeps its corrections and the freeze stays disarmed until a full 16-cycle count after the
timeout sums to 16 N +/- 1 with |e'| <= 1, the test of the gear rule. The lock qualifier is not
enough, because a 1 to 3 % deficit gives counts within one of N and e within 2, and the next
freeze would undo the correction. Without the timeout a lasting supply step would re-trigger the
freeze every few cycles and never be corrected.

The pre-droop state restored by the freeze is kept after a timeout. The supply is taken to be
back when e falls by 3 or more below any of its last 8 values, or when a two-cycle count reaches
2 N + 2. The integrator and code then return to the kept state, e is cleared and the freeze is
armed again. The kept state is dropped by the restore, by a freeze that ends on its own and by
any restart of the loop.

The fall is taken over 8 cycles at every ratio, 0.375 counts a cycle, and not over W. After a
timeout the narrow gear pays back e by running fast by 0.0388 counts a cycle for each count of e,
up to 0.31 at e = 8. Over the 32-cycle window of N = 8 that pay-back fell by 3 on its own and
restored the pre-droop state while the supply was still 5 % low. The cost is that a surplus
under 0.375 counts a cycle (2.3 % at N = 16, 4.7 % at N = 8) is restored only by the two-cycle
count, or not at all, and the loop pays it back itself.

### Histories

The freeze needs e over the last W updates and the integrator about W updates back. We keep
both small and write each entry only on the updates that need it, each behind its own clock
gate (section on size and power):

- lockdet keeps the last 16 values of e in a ring, one 4-bit entry written an update. They give
  the 16-cycle count of the gear rule as 16 N - (e_k - e_k-16), so no count history is kept,
  and they give the fall over 8 updates and the rise up to 16 updates back. Entries hold e + 7 with e clamped to
  -7 to 8. The gear rule reads only entries near 0, and in lock an e above 8 drops lock or
  freezes, so a clamped entry can change the rise or the fall only for an e of -8 or below (the
  ring fast by 8 counts) or for entries from before the lock qualifier passed. We keep 8 in the
  range because the surge restore looks for a fall from the e that a timeout leaves. With -8 to
  7 instead, the surge restore of the 3 % droop held 100 cycles came 2 cycles later.
- Windows above 16 updates (N of 15 and below) reach further back through the lowest e of each
  block of 4 updates, five blocks of 4 bits, shifted once every 4 updates. A block is taken
  when at least half of its updates older than 16 lie within W, so the window is W - 1 to W + 2
  updates long. A block is taken only when all of its updates came after the last reset of the
  history (a freeze, a surge restore, a disarm or a restart). At N = 16, and with the halved
  windows, the rise reads single entries as before.
- pi keeps the integrator in five slots of 8.4, so a restore lands within 1/16 LSB of the kept
  integrator. A slot is written by the update that sets the lock flag, by the first update in
  the narrow gear and every S updates after either, and lockdet picks the slot to restore, the
  newest at least W updates back.

A generic Yosys synthesis (Yosys 0.69, `read_slang` of the nine sources with `--top aclk_logic`,
then `synth -top aclk_logic` and `stat`, counting the `$_DFF*` cells) gives these counts:

| Logic | Cells | Flops | Of which history entries |
|---|---|---|---|
| main at 00c487a, 32-entry histories | 17813 | 1042 | 544 |
| Gain products formed from the quotient (commit c0f3a15) | 19966 | 992 | 544 |
| Histories as above | 15728 | 590 | 144 |
| Histories as above, counted again with the Yosys on this machine (commit baf533e) | 16972 | 591 | 144 |
| Pending ratio, stale flag, dropped counts and gain check (commit 6f6350a), same Yosys | 17558 | 649 | 144 |
| Gain check on the last block, pending ratio after the gains (commit 8fc2ef9), same Yosys | 17520 | 649 | 144 |
| Walk after a feed or a loss, pause relief (commit 2f33158), same Yosys | 18201 | 658 | 144 |

The 144 entry flops are the error ring (64), the block minima (20) and the integrator slots
(60), and two 3-bit counters pick the slots. Of the 58 flops that the review's E4 to E6 added,
the gain check holds 42 (the chord, the block sums, the sum of the two counts and the tries),
refmon's stale flag 13 with its copy of N, and the pending ratio and the dropped-count run 3.
The walk adds 7 flops (its update count and the loss flag) and the pause relief 2. The relief's
adders and the operand multiplexer of the integral term take most of the 681 cells. A first
build that formed the integral product twice, once for each operand, gave 19450 cells.

Taking the gain products out of flops changed nothing at the ports. The model's cases at tt,
ss_hot and ff_cold on the tables of the clean-clone sign-off run of 09062ff, the logic bench and
the four Icarus testbenches printed the same lines before and after that commit. The histories
change the behaviour, as measured under Verification.

### Release after long droops and sags

The release is clean when the code at the release is the pre-droop code. Any cycle run at a code
the loop has moved to follow the droop comes out short by what was moved. Two cases move it:

- A droop longer than FREEZE_MAX. The loop retrims by the full droop after the timeout, so the
  release is short by the droop (2.5 to 12 % for 90 mV) until the surge restore.
- A sag too small or too slow to fire the freeze. The loop tracks it and the release is short by
  the sag.

The surge restore cannot bring the first case under 1 %. From a supply step inside window k,
the count of window k is taken by the filter at edge k + 3 at the earliest (two retimer flops
and the filter register) and the new code reaches the ring 3 ns later through the DAC's RC, so
windows k, k + 1 and k + 2 run at the retrimmed code even when the first count triggers. A
surplus of r shows as r N counts a cycle against +/- 1 of quantization, so the fall of 3 needs
about 3 / (r N) windows and the two-cycle count of 2 N + 2 needs r N of 1 or more. At N = 16 that
is 2 + 3 / (16 r) cycles short by r, 6 cycles at r = 5 % and 4 at 12 %. The behavioural ring gave
9, 7, 4 and 6 cycles more than 1 % fast at 3, 5, 8 and 12 % with FREEZE_MAX 64, and the two-cycle
trigger took the 5 % case from 7 to 5 and the 12 % case from 6 to 5. The only remedy is to not
retrim, so FREEZE_MAX is reset to 255, longer than the 200-cycle droop of the tests. The lasting
5 % step then runs slow for 255 cycles before the loop corrects it.

The second case is bounded by the trigger. A step deficit d raises e by about 16 d N over W cycles
at N = 16, less the loop's correction, so a sag below about 3 / (16 N) is tracked. On the
behavioural ring a step of 1.1 % was tracked and one of 1.15 % froze, against 1.8 % and 2.0 % with
the 8-cycle window. The release is short by the sag plus the code's dither of up to one LSB, so
a tracked sag must stay under about 1 % less one code. A trigger of 2 counts in 16 cycles would
reach that, but it froze the loop during acquisition (worst loop-run ferr16 0.743 %) and in the
steep-band alias case. A 24-cycle window at N = 16 tracked steps up to 0.9 % and froze at 1.0 %,
but broke the same alias case, and at N = 8 it scales to 48 updates, past the 36 that the
histories reach. At N = 8 the 32-cycle window is longer than the narrow gear's time constant of
about 26 cycles, so the loop absorbs more of a sag before e has risen by 3. A 1.5 % sag was tracked there
and gave 1.36 % (listed miss sag_1p5pct_n8), against 0.97 % for 1.1 % at N = 12. A sag that ramps in over 64 cycles raises e so slowly that no rate trigger sees it, and
the loop tracks it to any depth, which is what the loop is for when the cause is a drift.

## Size and power

The logic must stay within 0.5 mW at tt, as measured by the flow on the routed design, so that
the IP with its analog blocks keeps to 1.5 mW. At 50 MHz the clock pins of the
registers take most of it, so we clock a register only when it can change. The clock gate,
`clock_gate`, is the kit's sky130_fd_sc_hd__dlclkp_1 in synthesis (`SYNTHESIS` defined, as
Yosys does) and a latch on the low phase with an AND in simulation. The registers that move in
lock have gates of their own. Those that sit idle in lock share one gate a module, which opens
when any of their groups can change, and each group holds its value on an edge that is not its
own. Each enable covers every edge on which its registers could change, so the gated logic
steps exactly as the ungated logic did.

| Module | Gate | Registers | Enable |
|---|---|---|---|
| pi | filter | e, integrator | e or the integrator changes on this edge |
| pi | code | code and the gear flags of the last step | one of them changes |
| pi | slot 0 to 4 | one integrator slot each | the update that writes the slot |
| pi | shared | divider, held quotient, gains_ready | a division starts or runs, or its products are due |
| | | Kp of the last step | a filter step with a Kp other than the kept one |
| | | integrator kept by a droop's first freeze | that freeze |
| lockdet | entry 0 to 15 | one 4-bit error entry each | the update that writes the entry |
| lockdet | blocks | block minima | every fourth update |
| lockdet | shared | history fill count | a restart with the count above 0, or an update that moves it (it stays at 40 in lock) |
| | | freeze_count, gap | a restart with either above 0, or an update in a droop episode |
| | | updates since the lock flag | a restart with the count above 0, or an update before it stops at 63 |
| | | lock, qualified, freeze, disarmed, saved_kept, episode | one of them changes |
| seq | shared | search registers, floor, cal_fail | a search or warm start begins, or BAND, DAC, GAIN or LOST |
| | | gain blocks and sum | GAIN, or a trial load |
| | | state, band, step, sel_req, start, cnt_rst | the state, step or band moves |
| | | BIAS counter | BIAS, or the counter above 0 |
| | | walk after a feed or a loss | a loss from ACQUIRE or LOCKED, the exit to DISCARD from FEED or LOST, a walk, or an update before the lock flag |
| | | discard_count, ratio_pending, skip_run, suspect, pause_quiet | one of them changes |
| feed | record | points, their count, the ratio before a feed | a point written, the points cleared, or FEED |
| regs | shared | RATIO, CTRL, BAND, CODE, GAIN, FREEZE_MAX | a register write, a GAIN from the search, or a warm start taken |
| | | sticky flags | one of them changes |
| | | read data | the value read changes |

Every gate is open while the reference-domain reset is asserted. In silicon the reset holds the
registers anyway, but Verilator starts every register at 0 with no reset edge, and the gated
registers would otherwise keep 0 until their gate first opened (failure note on the gated
registers' reset in Verilator).

We also took out arithmetic and flops that did no work:

- pi keeps the Kp of the last filter step in a register. It used to keep the quotient of that
  step and form the Kp again from it, which took two more constant products of 18 by 21 bits.
- The clear of e in DISCARD and LOST takes its integrator from the subtraction that forms the
  code, with the integrator in place of the filter step's sum, instead of a subtraction and a
  clamp of its own. The filter step and the clear never fall on the same edge.
- refmon no longer retimes N through two flops clocked by g[0], which ran at N / 4 edges a
  reference cycle (section on short gaps).

The four gain products (wide and narrow Kp and Ki) stay combinational. They only change with
GAIN, so in lock they cost area and no switching. One multiplier used in turn would need a cycle
for each product after the division, and gains_ready would come later, which lengthens DISCARD
after every gain search and moves every cold start's lock time. The two filter products are
needed on the same update. The histories are already the freeze's own need (16 entries of e,
five block minima, five integrator slots), so we left them.

### Figures

We mapped the logic with Yosys 0.69 (`read_slang` of the rtl sources with the kit's tt liberty
read as cells, `synth -top aclk_logic`, `dfflibmap` and `abc` with
sky130_fd_sc_hd__tt_025C_1v80, `flatten`, `stat` with that liberty). The review's count of 13836
cells and 591 flops came from an earlier commit.

| Logic | Cells | Flops | Clock gates | Area (um2) | Run |
|---|---|---|---|---|---|
| main at 7c7766e | 15037 | 658 | 0 | 109477 | logic5_synth_before |
| Gated, shared (commit 399c6c3) | 13009 | 647 | 29 | 96261 | logic5_synth_final |

Kept as a hierarchy, the cells of each module are:

| Module | 7c7766e | 399c6c3 |
|---|---|---|
| pi | 8945 | 7109 |
| lockdet | 2261 | 2061 |
| feed | 1721 | 1712 |
| seq | 1500 | 1509 |
| regs | 174 | 201 |
| refmon | 80 | 70 |
| sync2 | 38 | 41 |

The two constant products of the kept quotient and the clear's own subtraction were most of
the 1800 cells that pi lost. The comparisons behind the enables that open on a change, and the
write multiplexers of feed's shared gate, added a few hundred cells back.

A hand testbench (Icarus, RTL, not kept) counted the edges of every gated clock over 4000 locked
cycles after a warm start on the behavioural ring with 0.3 % of noise, with the flops behind
each gate taken from the mapped netlist. Of the 647 flops, 39 are clocked by ref_clk on every
edge, 15 by g[0] (N / 4 edges a reference cycle) and 593 through the gates. The shared gates
and feed's did not open in these runs.

| N | Gated flops clocked a cycle | Gate openings a cycle | Filter gate open |
|---|---|---|---|
| 16 | 19.9 | 1.78 | 23 % of edges |
| 12 | 17.9 | 1.66 | 20 % |
| 8 | 17.1 | 1.61 | 19 % |

With noise at N = 16 the error entries take 4 of the 19.9, the block minima 5, the integrator
slots 3, e and the integrator 7.4 and the code 0.5. Without noise the gated flops took 18.8
clocks a cycle.

From these counts and the tt liberty we estimate the power of the clock pins alone. A flop's
clock pin takes 0.046 pJ a cycle (0.040 pJ of internal energy and 1.8 fF at 1.8 V) and a gate's
0.039 pJ, with about 0.02 pJ more on a cycle on which it opens. This is an estimate, and it
leaves out the clock tree's buffers and wires, the switching of the logic and the leakage
(36 nW for the netlist of run logic5_synth_final, OpenSTA with the tt liberty).

| Clock pins at tt | main at 7c7766e | 399c6c3 |
|---|---|---|
| ref_clk flops on every edge | 1.47 mW (633) | 0.09 mW (39) |
| Gated flops | | 0.05 mW at N = 16 |
| Clock gates | | 0.06 mW (29) |
| g[0] flops at N = 16 | 0.23 mW (25) | 0.14 mW (15) |
| Total at N = 16 | 1.70 mW | 0.33 mW |
| Total at N = 8 | 1.58 mW | 0.26 mW |

The clock pins alone take 0.33 mW of the 0.5 mW at N = 16, so the routed figure will show
whether the tree and the logic fit in the rest. The largest share left is refmon's 15 flops on
g[0], which run four times as often as ref_clk at N = 16. Then come the 39 flops that must see
every reference edge (sync2's retimer, refmon's reference count and retimers, the reset
synchronizer and lockdet's write pointer, last count and slot counters), and the gates' own
clock pins.

The enables of the filter and code gates end a comparison after the filter's own sum, so they
lengthen its longest path. OpenSTA with the ss_100C_1v60 liberty put it at 67.1 ns before and
73.8 ns after, ending at the filter gate (netlists of runs logic5_synth_before and
logic5_synth_final, a 20 ns clock). Those netlists have no buffering or sizing, so only the
difference means anything, and the flow's repaired figure decides.

### Identity

Clock gating and the changes above must not move a result, and none did. Before and after
(logic of 7c7766e against 399c6c3):

- `make -j2 test` printed the same result lines, with 600 checks and 0 failures on the
  typed-in rings.
- `logic_bench tables` on the tables of runs boost_model_tt, boost_model_ss_hot and
  boost_model_ff_cold printed identical logs, with 0 failures at tt and ff_cold and the one
  failure at ss_hot (ratio_across) listed in the pending items.
- `aclk_model chords` and `aclk_model cases` on the same tables printed identical output.
- `bench/freeze_cases.sh` printed the same 49 figures and `bench/reset_test.sh`
  unknown_outputs = 0.
- The four Icarus testbenches wrote identical logs, and `make loop-behavioural` (d_cosim)
  wrote an identical logic trace, lock_cycles = 22 and ferr16_pct = 0.1169.

All of these are model or behavioural runs of the RTL. No transistor bench was run with this
logic, and no netlist was simulated.

## Verification

`make rtl-test` lints the RTL and the cosimulation wrapper with `verilator --lint-only -Wall`,
runs four Icarus testbenches on a behavioural ring in the testbench (`tests/logic/ring_model.sv`),
runs the reset test and builds `build/cosim/aclk_cosim.so`. The ring accumulates phase at
N (1 + offset + droop) - K (code - 128) counts a cycle, or with `banded` set at
top_b - slope_b code for band b, through the 3 ns RC, and counts it in a 5-bit Gray counter that
aliases like the real one. Every figure below comes from that behavioural ring in the runs of
`make test` on this tree, not from the model, the schematic or a layout. The cases are in
`tests/cases/`, and a case that fails stays there as a listed miss.

| Test | Case | Result |
|---|---|---|
| warm_start | Bands 0, 1 and 2 | One start pulse with sel_req 000 before it, two counts discarded, lock at cycle 13, narrow gear at cycle 37 |
| warm_start | Modes and registers | Hold, stopped, ratio refusal and change, flags, read-back: all checks pass |
| loop_run | main (GAIN 61, true K) | Lock at cycle 22, narrow gear from cycle 46, 16 narrow cycles done at cycle 62, ferr16 0.117% |
| loop_run | 13 cases, true K 0.58 to 1.73 of GAIN | All within 0.5%, lock by cycle 34, narrow gear by cycle 58, worst 0.392% |
| freeze | 2.5 to 8% droops of 10 to 40 cycles, FREEZE_MAX 64 | Freeze 5 to 8 cycles after onset, right restore, ring at most 0.22% fast after release |
| freeze | 2.5, 5 and 12% droops of 24, 64, 100 and 200 cycles, FREEZE_MAX at reset | Freeze 4 to 8 cycles after onset, right restores, lock held, ring at most 0.60% fast after release |
| freeze | The same droops of 200 cycles at N = 12 and 8 | Right restores, lock held, at most 0.98% fast after release (0.61% of it is the code dither at N = 8) |
| freeze | 3% for 100 cycles, FREEZE_MAX 64 | Listed miss: 2.83% fast after release, until the surge restore |
| freeze | 3% for 100 cycles, FREEZE_MAX 128 | 0.22% fast after release |
| freeze | Sags of 0.6 and 1.0% for 200 cycles, tracked | 0.60 and 0.97% fast after release |
| freeze | Sag of 1.1% for 200 cycles, tracked | Listed miss: 1.34% fast after release. At N = 12 it is tracked as well and gives 0.97% |
| freeze | Sags of 1.5 and 2.0% for 200 cycles | Frozen 13 and 19 times within one droop, at most 0.60% fast after release |
| freeze | Sags at N = 8 | 1.0% gives 0.98%. 1.5% is tracked and gives 1.36%, a listed miss |
| freeze | 1 and 2% ramped in over 64 cycles | No freeze. 0.97% fast after release, and 2.08% for 2%, a listed miss |
| freeze | Locked with random error a cycle: 10000 cycles at 0.3% (N = 16), 5000 at 0.4% (N = 12) and 1.0% (N = 8) | No freeze, lock held |
| freeze | Lasting 2, 3 and 5% steps, FREEZE_MAX 64 | Timeout after 64 cycles, back at N and locked 111, 214 and 239 cycles after it, at most 0.070% off over the last 64 cycles |
| freeze | Lasting 5% step, FREEZE_MAX at reset | Held 255 cycles, back at N and locked 238 cycles after the timeout, -0.006% over the last 64 cycles |
| freeze | Lasting 5% step at N = 12 and 8 | Back at N and locked 214 and 112 cycles after the timeout. At N = 12 it ends 0.12% off over 64 cycles, and at N = 8 a 2% step does the same. Both are listed misses of the test's resolution |
| freeze | 3% for 100, 5% for 200 and 12% for 100 cycles, FREEZE_MAX 64 | Pre-droop integrator restored exactly, once, 10, 5 and 4 cycles after the release. At N = 12 the same for 3 and 5%. At N = 8, 5 and 12% are restored, and 3% (0.24 counts a cycle) is not, a listed miss |
| sequence | Cold start at N = 16, 12, 8 (typical ring) | Bands 2, 1, 0, GAIN exact, cal_fail and range clear, lock 5.68, 6.60 and 6.64 us after reset release |
| sequence | Cold start at N = 16, 8 (fast ring, 44 counts at code 0) | Bands 2, 0, GAIN exact, lock 5.24 and 5.98 us after reset release |
| sequence | Target above every band, below every band | cal_fail, FAIL with code 0 in band 2, code 255 in band 0 |
| sequence | Write on the first edge after rst_n rises | Lost, ID reads the version on the first poll, the next write taken |
| sequence | RATIO 12 to 13, 13 to 12 in band 1 | Through FEED, within 0.5% after 0.34 us, lock flag after 0.40 and 0.24 us (0.22 us before the walk of the Ratio change section) |
| sequence | RATIO 12 to 16 (outside band 1) | Band search to band 2 through stopped, one start pulse, within 0.5% after 4.98 us, lock flag after 5.04 us |
| sequence | RATIO 14 to 16 with band 2 flattening to a third of its slope below code 190 | Within 0.5% after 0.86 us, lock flag after 1.04 us. The RTL without the phase drop gave the lock flag after 4.80 us |
| sequence | RATIO 7, 17, 0 and 31 | Refused, bad_ratio set, lock kept |
| sequence | Reference gone 40 cycles at N = 16 | lor set, code held, 1 cycle LOST, 2 DISCARD, no cycle more than 1% fast |
| sequence | Reference gone 3 cycles at N = 16, 2 at N = 12 | No lor, no DISCARD. The gap's count is dropped and the narrow gear held throughout |
| sequence | Locked 3000 cycles at N = 8, 12 and 16 with 0.3% random error a cycle | lor never set, no freeze, lock held |
| sequence | Locked 1000 cycles at N = 8, 12 and 16 with g moved by 1, 2 and 3 ring edges | Loss flag never set |
| sequence | Reference stopped at N = 16, 12 and 8, g moved by 0 to 27 ring edges | Ring-side flag 3.55 to 3.75, 4.90 to 5.00 and 7.12 to 7.50 periods after the last edge, lor read on the return, relocked |
| sequence | 5% droop 2 cycles after the lock flag | Freeze in the wide gear 6 cycles later |
| sequence | Band 2 steepening below code 218, the coarse trial at 191 aliased to 8 counts | Taken as too fast, floor 207, locked at code 216, error -0.025% over 64 cycles |
| sequence | The same with the trial at 191 aliased to 15 counts | Listed miss: the search ends on an aliased code, the loop's rules restart it, and it ends there again |
| sequence | Warm start at code 0 of band 2 on the fast ring (44 counts read as 12) | Listed miss: one search restart, locked in band 2 at code 238, error 0.232%, loss flag never set, but the range flag that the case asks for stays clear, because the stale flag restarts the search before the loop runs at code 0 |
| reset | Icarus, all outputs and 16 register reads | unknown_outputs = 0 |

A ratio case passes when the 16-cycle error stays within 0.5 % and the lock flag holds, both
from at most 1.5 us after the write when the band is kept and 10 us when it changes.

The transistor loop bench at tt with the logic of commit 6f6350a (run
build/signoff/logic_loop_tt, schematic) printed lock_cycles = 24, ferr16_pct = 0.0407,
narrow_held_cycles = 22, agree_pct = 6.82 and power_mw = 0.940, the figures of the clean-clone
CI run of 9053cab. Its warm start skips GAIN and its run has no gap or ratio write. The droop
bench was not run with this logic.

With the logic of commit 58bbea0, which holds the walk and the pause relief, the loop bench at
tt (run build/signoff/logic_loop_walk_tt, schematic) printed the same five figures, and its logic
trace is the same as that of run logic_loop_tt edge for edge. Neither the walk nor the relief
acts in a run with no feed and no reference loss. The droop bench was not run with this logic.

The logic bench now runs inside the model bench on the tables of each corner (note on the logic
bench). Before that it was a bench of its own on rings typed in from schematic runs. In run build/signoff/logic3_3 (model) it printed 136
checks and `failures = 0`, with the 72 ratio changes of the typical ring relocking in 0.22 to
0.98 us within a band and 5.08 to 6.00 us across bands. With the freeze's restore depth of the droop freeze section it printed 136
checks and `failures = 0` again (run build/signoff/model_final_logic), with the same relock
ranges, and the freeze cases
printed the same 49 figures as before the change (run build/signoff/model_final_freeze).
With the small histories of commit c9f167f it printed 136 checks and `failures = 0` (run
build/signoff/logic_logic), the same lines as before them, and the freeze bench met its three
rows with the same figures (run build/signoff/logic_freeze): 0.0703 % and 239 cycles for the
lasting 5 % step and 0.9839 % for the release. Of its 49 figures only
step_2pct_n8_recovery_cycles moved, from 20 to 17. The freeze testbench's restore check follows
the slots and accepts any of the states W to W + S - 1 updates back. With the check of exactly W
back, droop_12pct_200_n8 failed, restoring integrator 7ff where 7fe was expected (1/16 LSB, the
same code).

We compared the model's cases before and after the small histories, and every figure of this
comparison is from the model. At tt the model bench (run build/signoff/logic_model_tt) printed the figures of the clean-clone sign-off run of
09062ff for every row, with two changes in the informational lines: the case 3 droop 30 cycles
after the lock flag of a ratio change to 16 no longer misses (1.273 % short before), and
step_short_pct fell from 2.150 to 1.798 %. At ss_hot and ff_cold we ran `aclk_model cases` by
hand on that run's tables with both builds:

- ss_hot: the rows' figures are unchanged. r1_short_pct is 1.843 % against 1.831 %, with 10
  misses as before, and two case 3 droops 30 and 40 cycles after the lock flag of a warm start
  at N = 8 now miss (1.590 and 1.603 %), so early_droop_short_pct is 1.603 % against 1.596 %.
  The ratio-16 case 3 miss at 30 cycles (1.322 %) is gone.
- ff_cold: the rows' figures are unchanged, the ratio-16 case 3 miss (1.032 %) is gone and
  step_short_pct fell from 2.237 to 1.798 %.

The new case 3 misses at N = 8 restore a slot up to 7 updates older than W, where the loop was
still settling after the warm start. A first build with the rise over blocks of 8 updates (window
W - 3 to W + 4, and at most 32 updates because filled stopped there) gave 3.07 % short for a
2.5 % droop of 100 cycles at N = 8 at ss_hot, so the blocks are 4 updates long and filled counts
to 40.

The transistor droop bench at tt (schematic, run build/signoff/logic_droop_tt) wrote the same
logic trace as the clean-clone sign-off run of 09062ff, edge for edge, and the same figures
(drop_pct 10.42 %, short_pct 0 %). Its freeze fires soon after the lock flag, where the restore
takes the slot of the update that set the flag, the same state as before. The loop bench has no
freeze in its run, so we did not repeat it.

A hand testbench, not kept, drove the lockdet of main and the new one with the same 200,000
cycles of random counts and e jumps. With 5-bit entries their outputs differed on 0, 4 and 0
update cycles at N = 16, 12 and 8, and with the 4-bit entries on 5, 9 and 5, where the stimulus
drives e well outside the lock range.

`bench/freeze_cases.sh` prints each case's figure and two worst figures: release_fast_pct over
the droops held at the reset FREEZE_MAX (0.9839 %, from N = 8) and sag_fast_pct over the step
sags (1.3623 %, from sag_1p5pct_n8).

The loop run is the case that the transistor loop bench repeats, and every cycle of it costs
transistor time. Counted from the warm start, it needs the lock flag, 24 more updates before the
gear rule allows the narrow gear, and 16 narrow cycles: 62 cycles in the main case and up to 74
with K at 0.58 of GAIN. In 11 of the 13 cases the narrow gear came exactly 24 updates after the
lock flag, the earliest the rule allows, and the lock flag came 8 updates after the first
qualifying one, also the earliest. What is left is the time the wide gear needs to pay back the
preset and the phase step, which the architecture's 2 MHz sets.

ferr16 is the ring's phase advance from the edge of cycle 25 to that of cycle 41 against 16 N.
The aim of 0.3% with K off by 0.58 to 1.73 is not met in the three loop-run cases at 0.58 with
GAIN 31, 102 and 143, at 0.320%, 0.357% and 0.392%. There the loop runs at 0.93 MHz and has not
finished paying back the 3-count step by cycle 25. A wider gear would reach it but leaves the
architecture's 2 MHz. With the narrow Kp in lock, gain61_high (K at 1.73 of GAIN) also misses
the aim at -0.306% (0.097% before), still inside the 0.5% limit.

The 100-cycle droop with FREEZE_MAX 64 misses because a droop longer than FREEZE_MAX is taken as
a new supply level, as explained under the droop freeze. With the reset value of 255 every droop
of the tests is held.

In Icarus, rst_n starts unknown and falls at 1 ns in the testbenches, because refmon's flops
clocked by g[0] see no clock during reset and an asynchronous reset acts only on an edge there.
Verilator starts every register at 0 and gives no reset edge at all, so every clock gate is
held open while the reset is asserted, and the gated registers take their reset values on the
clock like the others.

The flop counts of a generic Yosys synthesis are under Histories, and the mapped counts and the
clock gating under Size and power. The first round's logic gave 13531 cells and 752 flops.

`make loop-behavioural` closes the same loop in ngspice through d_cosim (`bench/loop_behavioural.sp`).
The ring is a B-source phase integrator with a sine output into an adc_bridge, the DAC is a
sum of the bridged code bits into a 3 ns RC, and the select flop and Gray counter are XSPICE
gates. The host presets code 128, 1% slow on this ring, with GAIN 61 and BAND 0. In the run made
on this tree it printed lock_cycles = 22 and ferr16_pct = 0.1169, in 3.3 s of ngspice CPU. It is a design aid and no
sign-off figure.

## Cosimulation

`bench/cosim/aclk_cosim.sv` wraps aclk_logic for d_cosim with one input vector
{ref_clk, rst_n, g[4:0]} and one output vector {code[7:0], sel_req[2:0], start, cnt_rst, lock}.
Its host polls ID until it reads the version, writes RATIO, GAIN, FREEZE_MAX, BAND and CODE one a
cycle, reads back RATIO, GAIN and FREEZE_MAX and writes CTRL with the warm start. A warm start
written during BIAS is taken as BIAS ends. Because BAND and CODE read the band and code in use,
the host reads them back on the two cycles after RING_START, before the loop moves the code,
and then reads the mode field of CTRL. The presets and BIAS_CYCLES are parameters, set per run
with -G options of `bench/build_cosim.sh OUTDIR`. The host writes CTRL about 17 edges after
rst_n rises, so with BIAS_CYCLES below 17 the band search starts the ring in band 2 before the
warm start stops it again. In the behavioural deck with BIAS_CYCLES = 2 the warm start came
during DAC, the host printed `host: ok` and the loop locked.

Every read-back that differs adds a line `host: mismatch NAME wrote 0xWW read 0xRR` to the
trace, and a line `host: ok` follows the last read-back when all of them matched. These lines
fall between the cycle lines, so a reader of the trace must skip them, and a bench must fail on
a mismatch or on a missing `host: ok`. `bench/loop_behavioural.sh` does both.

The wrapper writes `logic_trace.txt` in the working folder, one line per rising edge of ref_clk:

| Column | Contents |
|---|---|
| edge | Rising edge of ref_clk, counted from 1 |
| cycle | edge minus the edge before the sequencer took the warm start (the edge that wrote CTRL, unless that was during BIAS) |
| state | Sequencer state name |
| lock, gear, freeze | Lock flag, narrow gear, freeze active |
| e | Error after the edge |
| count | Count used at the edge |
| code, integrator | Code and integrator after the edge |

Note the following about the tools:

- vlnggen names its library after the first argument ending in .v, so the script passes a link
  called aclk_cosim.v. It also returns 0 when Verilator fails, so the script checks for the library.
- The file is written from C++ in the wrapper, because $fopen in a vlnggen library corrupts the heap.
- Two vlnggen libraries in one ngspice run hung, which is why the behavioural deck uses XSPICE gates.
- d_cosim delays its outputs by 1 ns unless `delay` is set. The deck sets 10 ps.

## Not built yet

- The noise shaper on the code fraction.
- The OpenROAD flow.
