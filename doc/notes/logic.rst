logic
=====

The register map and the operation are in the logic page of the manual. These notes keep what did
not work on the way and what replaced it.

Failures met
------------

The first lock detector kept the previous window count in the top level and copied it one clock after
the counter published a new count. Between two windows the two registers then held the same window,
so lock was flagged after a single window instead of two. The counter now shifts the latest count
into the previous one on the same edge, with a valid bit for each, and the bench showed lock from
reset at 144 clocks where the single-window version gave 112.

The stock d_cosim shim for Verilator (verilator_shim.cpp as installed with ngspice-45) creates its
VerilatedContext in a unique_ptr inside Cosim_setup, so the context is freed as soon as the model is
set up. A model built with --timing reads and sets the time through that freed context. ngspice then
hung at 0 % CPU, and a debugger showed Verilator's "Missed a time slot" fatal waiting on the freed
context mutex. The ngspice delay example survives by chance. build.sh now copies the shim into
build/cosim/src with the context kept alive, where vlnggen finds it first because "." leads the
sourcepath, and it fails if the stock line changes.

The shim builds each output bit with ``1 << i`` on an int. A 67-bit output vector does not compile,
and a 40-bit test vector compiled but returned bits 39 down to 32 from bits 7 down to 0. The outputs are
split into three vectors of at most 32 bits. Verilator's header orders ports by storage size, so the
9-bit port vector lands ahead of the two 32-bit-class vectors, and it is declared first to match.

d_cosim sets every output to 0 at initialisation and sends nothing before its first accepted time
step, so the wrapper cannot hold the presets at the DC operating point (seen: all outputs 0 at the
operating point and at t = 0, presets from 10 ps). Decks select the analog-bound codes with done
through XSPICE gates.

With the whole preload on the fast clock, the first window after the acquisition entry counted 61
instead of 64. The base sample of the restart came through a synchroniser still clocked by the fast
clock, while the end sample had three slow clocks of latency. The window disagreed and lock came one
window late (1.22 us instead of 0.90 us in the behavioural loop). The wrapper now hands the clock back
after the BAND and DAC writes, waits four clk cycles and writes ENTRY on the analog clock.

The first behavioural loop ran with DAC 0 at the start. The hold gates sat in a subcircuit that named
done and not_done as internal nodes, which ngspice keeps local, so the select lines floated. Both are
now subcircuit ports.

Icarus 13 evaluates ``!$isunknown(x)`` as false for a fully known x, so the reset check failed on
correct outputs. The bench uses the XOR reduction compared with 1'bx instead. Under the hsa
compatibility mode ngspice does not know pi in a .param expression, so the bench converts degrees
with a numeric constant.

The wrapper held the logic's reset low from time zero, so the reset never had a falling edge. The
logic domain was reset by the fast clock's edges, but the reference domain saw no ck_ref8 edge
before the release at 0.6 ns. In Icarus its counter stayed unknown, every window count was unknown
and the acquisition entry never locked. Verilator starts every flop at 0, which hid the fault. The
wrapper now pulls the reset low at 0.05 ns, after time zero, so both domains are reset by its edge.

The first trim searched each phase's position from its own reset code over 16 half steps either way.
With the phases' mean edges scattered by their duty errors, a stand-in ring needed up to 21 half steps
for ph90 alone, the codes clamped at 31 and a spacing ended 4.5 degrees off. Each spacing search now
starts from the position at which the phase before it ended, so only that spacing's own error enters
its range.

The duty searches first covered 16 half steps either way. The phase buffer's cross term (a code also
moves the other edge by about a quarter step) makes a half step about 0.22 % of duty, so the range
was 3.6 % against 4 % of untrimmed error plus mismatch, and a stand-in ended 0.7 % off. Searching
each duty from the one before failed where neighbouring duties differed by 4.4 %. Every duty search
now covers 32 half steps either way in six decisions.

With the trim codes behind a second register for the 175 MHz clock, ready came at 36.8 us at 1.0 GHz
(clock counts at 62.5 MHz). The second search of each pair waited 3.5 time constants before its first
decision, though that trial lies within a half step of the first search's last and the swap acts
behind the filters. It now waits as for a half step, and ready comes at 35.2 us.

A loss of lock during trim with the hold register set left the sequencer tracking, and when the count
windows agreed again it raised ready over codes that the trim never finished. The logic bench's case
hold_loss_during_trim read 4.32 degrees of quadrature error and 2.58 % of duty error at 1.2 GHz. A
trim cut short by a loss is now owed, and the relock under hold runs it again before ready rises.

With the bench's comparator offset raised to 3 degrees, start_1g0 ended its trim codes 2.1 codes from
ideal in both simulators. The offset moves each swap state's result by about 6 half steps of a spacing
at 1.0 GHz in opposite directions, so the two results lie about 13 half steps apart, while the second
search covered 8 either side of the first. Widening every second search to 16 half steps put ready
near 41 us. The offset is a property of the one comparator, whose inputs always sum to the supply, so
it is now measured as a code difference by the first duty search and the first spacing search, each
run again with det_swap high over 32 half steps, and taken off every other search, which runs once.
Ready came at 32.6 us at 1.0 GHz. The closing search keeps a decision above target, the other way
round from the rest, and took the difference with the wrong sign at first (quadrature 6 degrees).

The phase search's first version with a lead index left the sampler at the lead, one index below the
result, when it handed over to acquisition, and the loop settled about 2 codes off zero detuning
(start_1g0, start_1g4 and between_bands missed). The last decision now sets the kept index itself.

Pipelining for 175 MHz moved the count windows by a clock or two against the reference, and one
trial with the secant's divide taking two clocks a bit (eight clocks more before the second
correction) left hold_after_recalibration with the relocked DAC 2.08 codes from the model's zero
detuning: the zero-detuning code ended 1.08 codes off, inside the 1.6 LSB budget, and the tracking
gear's dither added one. The divide was made a single clock a bit again by not restoring its
remainder, which gives the same quotient. The case shows that a count's ±1 and the dither together
sit near that check's 2-code limit.

Yosys's default flow and ABC mapped the adders as ripple chains of maj3 cells, 0.9 ns each at
ss_100C_1v60, and control decodes on or3 and or4 cells of up to 1.6 ns, which ABC's delay model
underrates. make sta maps carries to Kogge-Stone prefixes and keeps ABC off those cells.
