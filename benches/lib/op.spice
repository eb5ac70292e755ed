* ==============================================================================
* op.spice                operating point of the whole IP
* ==============================================================================
* Include after trim.spice, whose reset drops options. The self-biased core
* has a zero-current state, and Newton, gmin and source stepping from zero
* fail on it or land in it, so the core's main nodes get nodesets near the
* live state at tt. Where Newton still fails, the operating point is taken from a
* transient (optran), which stalls in the pair's VBIC model at some codes
* unless every node has 1 TOhm to ground (rshunt). rshunt moved VBG by
* 0.11 mV at tt (function bench, with and without it, before the string was
* resized). Every bench checks VBG and VOUT, so a wrong state gives no figure.
.nodeset v(vbg)=1.2
+ v(xdut.xip.xcore.xopen.pk)=2.26   v(xdut.xip.xcore.xopen.pkf)=2.26
+ v(xdut.xip.xcore.xopen.pl)=2.38   v(xdut.xip.xcore.xopen.vcp)=1.06
+ v(xdut.xip.xcore.xopen.vcn)=2.09        v(xdut.xip.xcore.xopen.nb)=1.02
+ v(xdut.xip.xcore.xopen.d1)=1.69         v(xdut.xip.xcore.xopen.vq)=0.65
+ v(xdut.xip.xcore.xopen.vx)=1.09         v(xdut.xip.xcore.xopen.vn)=1.04
+ v(xdut.xip.xcore.xopen.tail)=0.51       v(xdut.xip.xcore.xopen.c1)=1.2
+ v(xdut.xip.xcore.xopen.c2)=1.2

.control
option rshunt=1e12
optran 1 1 1 100n 100u 0
.endc
