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
