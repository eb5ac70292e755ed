* ==============================================================================
* op.spice                operating point of the whole IP
* ==============================================================================
* Include after trim.spice, whose reset drops options. It holds the nodesets
* of nodesets.spice; where Newton still fails from them, ngspice takes the
* operating point from a transient (optran), which stalls in the pair's VBIC
* model at some codes unless every node has 1 TOhm to ground (rshunt); rshunt
* moved VBG by 0.11 mV at tt (function bench, with and without it, before the
* string was resized), and by 4 uV in the model's core run at tt on
* 2026-12-26. The small-signal answers after optran can't be believed even
* where its end state is the live one (core_loop at slow_cold read a loop gain
* of 0.14 at 10 Hz at the state a transient settles to), so the posts give no
* figure from an optran operating point (addend/post.py).
.include nodesets.spice

.control
option rshunt=1e12
optran 1 1 1 100n 100u 0
.endc
