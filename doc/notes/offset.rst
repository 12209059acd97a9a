CDS output offset
=================

In a dark frame the CDS output differs from ``vref`` by three parts. The amplifier leaves
``out`` and ``x`` at X0 = vref + Vos after autozero. The sample switches leave a small
difference between the reset and signal pairs. The read stack then adds the charge that the
parasitics of node m and of the reset top plate take as they move from the held levels to
the read levels, about (C_par / C_S) (X0 - V_R). The rows ``cds_offset_hg`` and
``cds_offset_lg`` judge the sigma of the whole output over 30 mismatch samples at tt.

Testbench
---------

``bench/offset.sp`` runs one dark frame of the whole channel and prints each part for both
gains. Every figure is in mV.

================ ===================================================================
Figure           Content
================ ===================================================================
hg_offset_mv     ``out`` at the falling edge of ``valid_h``, minus ``vref``
lg_offset_mv     ``out`` at the falling edge of ``valid_l``, minus ``vref``
x0_offset_mv     ``out`` as ``az`` falls before the HG read, minus ``vref``
lg_x0_mv         the same before the LG read
hg_sample_mv     held signal pair minus held reset pair as ``rd_h`` rises
lg_sample_mv     the same for the LG pairs as ``rd_l`` rises
hg_stack_mv      HG output minus X0, minus hg_sample_mv
lg_stack_mv      the same for LG
================ ===================================================================

The stack part carries both X0 and the dark column level. A least-squares fit over the 300
samples below gives

    hg_stack = 0.25 (X0 - vref) - 0.28 (V_R - mean V_R) + const
    lg_stack = 0.20 (X0 - vref) - 0.24 (V_R - mean V_R) + const

with a residual sigma of 0.24 mV. V_R is the held reset level of the pair, whose sigma
(6.4 mV for HG, 5.4 mV for LG) comes mostly from the follower's mismatch. X0 therefore
reaches the output 1.2 to 1.25 times, and the column level adds 1.8 mV (HG) and 1.3 mV (LG)
of sigma on its own.

Running the 300-sample check
----------------------------

The rows use 30 samples, which leave about 13 % of uncertainty on a sigma. ``make offset300``
runs the same testbench on 300 samples, outside the main job::

    signoff sim signoff/dualgain.toml offset --corner tt --samples 300 -j 4 --out build/offset300

It writes signoff's output to ``build/offset300.log``, then prints the row lines and the mean
and sigma of every figure over the samples that finished, and fails unless all 300 did. Set
``OFFSET300_JOBS`` (4 by default) to change the number of cores. Each sample is a whole frame
of about 50 CPU-s, so the run below (``make offset300 OFFSET300_JOBS=6``) took 47 minutes on a
shared machine.

Results
-------

Every run below is at tt with the drawn core (``dg_pixel``, ``dg_trim_caps``,
``dg_sh_caps``) from its extracted layout and the other cells from their schematics, so
signoff reports the rows as met on the schematic. The first run is on the amplifier sizes
before this change, and the others on the sizes in the note on the CDS amplifier and bias.
The 30-sample runs are ``signoff sim signoff/dualgain.toml offset --corner tt --samples 30``,
and the 300-sample run is ``make offset300 OFFSET300_JOBS=6`` on the present amplifier sizes.
All figures are in mV. These runs were made on the channel as it stood before four later
changes: the lvt pfet in the read gates, the vss tap and track shields of the hold array,
C_HDR0 of 29.6 fF and the MIM of SN at W = L = 1.1 um. The 300-sample run was not repeated on
the final channel. The 30-sample rows of the final channel are in the README's results.

================ =========== =========== =========== ===========
Figure           Sigma       Sigma       Sigma       Mean
                 former,     30 samples  300 samples 300 samples
                 30 samples
================ =========== =========== =========== ===========
hg_offset_mv     2.73        1.96        2.05        5.49
lg_offset_mv     2.64        1.76        1.58        -26.16
x0_offset_mv     1.70        0.77        0.70        -0.01
hg_sample_mv     0.039       0.039       0.049       -1.55
hg_stack_mv      1.93        1.65        1.84        7.05
lg_sample_mv     0.046       0.046       0.047       -4.60
lg_stack_mv      1.58        1.30        1.32        -21.55
================ =========== =========== =========== ===========

Over 300 samples the HG output sigma is 2.05 mV and the LG output sigma 1.58 mV, against
the specification's 3 mV. The HG figure is 0.05 mV above the 2 mV design target, and the
column level through the stack sets 1.8 mV of it.

Note that the same seeds give different draws once the netlist changes, so the two 30-sample
runs do not compare sample by sample. The sigma of V_R was 6.7 mV in the first and 5.7 mV in
the second.

Reducing the stack part
-----------------------

With the amplifier resized, the column level through the stack is the largest part of the
HG sigma. It scales with C_par / C_S and with the spread of V_R. The spread comes from the
follower in the drawn pixel. C_par is node m (the two bottom plates and the read gate between
them) together with the reset top plate, about 0.28 of C_S in all. The extracted capacitor
array gives about 7 fF from each bottom plate and 3 fF from each top plate to the substrate.
The rest was not split by simulation. It includes the switches in ``dg_sh``, which is not
drawn: the junctions of the wide sampling gate on each top plate, the read gates' junctions
and channels, and the bottom-plate switch. Narrower sampling and read gates would cut C_par
without touching the drawn cells, within the limits that set their widths (tracking at ss
and -20 C, and the damping of the read loop).

Channel with the repaired read path
-----------------------------------

``make offset300 OFFSET300_JOBS=6`` was run again on commit 2149815, with the x-side read
gate closing before autozero opens, the m-side dummies, the read path off the supply and
vref at 1.22 V (tt, extracted core, all 300 samples finished). The rows give 0.806 mV (HG)
and 0.796 mV (LG) of sigma. X0 minus vref alone has 0.796 mV, so the amplifier now carries
almost the whole offset. A least-squares fit of each output over X0 and the held reset level
of its pair, made by a short script over the printed figures of the 300 runs and not kept,
gives

    hg_offset = 1.00 (X0 - vref) + 0.0013 (V_R - mean V_R) + const
    lg_offset = 0.98 (X0 - vref) + 0.0087 (V_R - mean V_R) + const

with a residual sigma of 0.11 and 0.10 mV. With 6.7 mV (HG) and 5.7 mV (LG) of sigma on V_R,
the column level now adds 0.009 mV (HG) and 0.049 mV (LG) of sigma, against 1.8 and 1.3 mV
before.

================ =========== ===========
Figure           Sigma       Mean
                 300 samples 300 samples
================ =========== ===========
hg_offset_mv     0.806       -0.88
lg_offset_mv     0.796       0.12
x0_offset_mv     0.796       0.05
hg_sample_mv     0.099       4.24
hg_stack_mv      0.138       -5.17
lg_sample_mv     0.092       5.83
lg_stack_mv      0.112       -5.73
================ =========== ===========
