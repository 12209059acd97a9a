Hold-and-read path
==================

The four hold capacitors and their switches must carry nothing from one frame to the next or
from the HG read to the LG read. This note describes how the sequence and the switches keep
them clean, and records the rows that judge it, first on the signed-off channel and then on
the present one.

Design
------

Every frame starts from the same plates. While rst holds the column at its reset level in
step 1, every bottom-plate switch closes from tick 1 to 7 and every top-plate switch from
tick 1 to 8, so each top plate sits at the column and each bottom plate at vb before the LG
reset is sampled. The first frame after power-up therefore reads like every other.

For each read, the pair's x-side gate (rx_h or rx_l) closes one tick before autozero opens.
The amplifier then supplies that gate's channel charge and moves the reset top plate to X0,
so the read depends only on the charge that the two bottom plates hold. The m-side gate
closes with rd_h or rd_l, one tick after autozero opens. Node m floats then, so half-size
dummies on each bottom plate, switched the other way, give back its channel charge.

The LG read depends on the charge that lr_bot holds from the end of the LG reset sample and
that ls_bot holds from the end of the LG signal sample. Any net that couples to them and
stands at another level at the LG read moves the LG result. The HG plates are precharged
again between the two reads (ticks 87 to 94), so every HG net is back at its level of the
LG reset sample. hs_top still held the HG signal when ls_bot was isolated, so the hold array
keeps hs_top and ls_bot apart (0.059 fF extracted), and each 0.1 fF between them would move
the LG gain below the HG clip by about 0.4 %.

The photodiode keeps a share exp(-t / tau) of the charge that the second transfer pulse
moves. The pulse lasts 0.7 us, so with the bench model's 50 ns a 520 ke- frame leaves under
1 e- for the next one.

The x-side gate is a pfet alone in an n-well on x, driven from x, and the reset plates'
sampling pfets are lvt and narrow, so no vdd junction or gate sits on x during a read. The
amplifier has input cascodes, so its folding nodes, which follow vdd, no longer reach x
through the input pair's gate-drain overlap. The read pairs' drivers, and the wells of the
pfets on node m, run from vdd through a low-pass of about 7 us (1 Mohm of res_high_po and
6.8 pF of gate in dg_sh).

vref is 1.22 V. With the read timing above, the dark level moves only about 0.02 per volt of
X0 minus the column's reset level, so X0 is set by the top of the LG range alone. At ff and
1.89 V a low X0 leaves too little room under out at the top of the range, and at ff and
1.71 V a high X0 lets x rise during a large LG read until the input cascodes' bias runs out of
headroom. At code 0 the 99 % point of the transfer limit lies -0.98 and -0.58 % of full scale
off the line at 1.89 and 1.71 V with vref at 1.2 V, -0.75 and -1.83 % at 1.3 V and -0.80 and
-0.70 % at 1.22 V (scratch runs of the full-scale check frames, extracted core).

Rows
----

Every row below is the project's own, in ``signoff/dualgain.toml``, judged at every corner.
Its testbench was first run on the signed-off channel, where the review found the fault.

============== ================= ============================================== =============
Row            Limit             Testbench and figure                           Frames
============== ================= ============================================== =============
frame_memory_hg within 5 e-      ``memory``: dark, 520 ke-, dark and 20 ke-     4
                                 frames in one transient, HG of the third
                                 frame minus the first, over the HG gain of
                                 the fourth
frame_memory_lg within 100 e-    the same for LG, over the LG gain of the       (same)
                                 second frame
dark_hg,       within 10 mV      out minus X0 in the first frame of             (same)
dark_lg                          ``memory``
lg_kink        within 0.5 %      ``trim``: LG slope from 60 to 150 ke- against  2 more in the
                                 5 to 25 ke- at the verified code, 27 C, 1.8 V  verification
ratio_merge    within 1 % of 20  ``trim``: HG slope from 5 to 25 ke- over LG    1 more
                                 slope from 150 to 400 ke-, same run
supply_read    at most 1 mV      ``supply``: a 20 mV vdd step 0.1 us into the   3
                                 HG read and into the LG read against a plain
                                 frame, the larger
lg_top         within 1 % FS     ``lgfs``: 99 % point of the transfer limit     1 more, at two
                                 against the line through 5 and 50 %, code 0,   supplies
                                 1.71 and 1.89 V
============== ================= ============================================== =============

The row lg_top was first written on the 99 % point of the reported full scale. Because that
full scale ends where the line is left by 1 %, the row could not fail (-0.89 % on the
signed-off channel at ff and 1.89 V), so it judges the transfer limit, which is then the
reported full scale.

The first figures below come from the signed-off channel (commit 19afcf2 with the new
testbenches), extracted core, by ``signoff sim signoff/dualgain.toml BENCH --corner C``.

=================== ============= ============= =============
Figure              tt            ss            ff
=================== ============= ============= =============
memory_hg_e         318           247           330
memory_lg_e         4545          2528          4931
dark_hg_mv          27.1          44.4          2.4
dark_lg_mv          0.8           25.8          -31.5
lg_kink_pct         9.51          not run       not run
ratio_merge         18.32         not run       not run
supply_read_mv      5.94          not run       6.83
transfer_top_dev    not run       not run       -1.41 (1.89 V)
=================== ============= ============= =============

The kink and merge figures at tt come from the trim with its discarded dark frame put back,
as the signed-off trim ran. supply_read includes the first-frame difference of that channel,
and its step's own share was 3.17 mV (tt) and 3.74 mV (ff).

The same rows on the present channel, from the CI run of commit 2149815 (extracted core,
vref at 1.22 V), are below. The trim verified codes 14 (tt), 11 (ss) and 18 (ff).

=================== ============= ============= =============
Figure              tt            ss            ff
=================== ============= ============= =============
memory_hg_e         0.51          0.54          0.49
memory_lg_e         -4.0          -3.7          -10.9
dark_hg_mv          -1.75         -1.95         -1.73
dark_lg_mv          0.00          -1.46         -0.01
lg_kink_pct         0.28          0.30          0.34
ratio_merge_err_pct -0.22         -0.52         -0.09
supply_read_mv      0.40          0.43          0.46
lg_top, 1.71 V      -0.10         0.06          -0.70
lg_top, 1.89 V      -0.41         -0.17         -0.80
=================== ============= ============= =============

Without the precharge (the planted fault ``no_plate_precharge``) the memory deck gave
-16.7 e- (tt), 33.8 e- (ss) and -20.7 e- (ff) of HG memory and -1.8, -0.9 and -1.1 ke- of LG
memory, with vref at 1.3 V and before the supply repair.
