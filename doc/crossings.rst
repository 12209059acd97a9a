Crossing corners
================

The sign-off corners pair slow transistors with high resistors and MIM and fast transistors
with low ones. The crossings pair them the other way, and put typical transistors against
either end of the passives, so that a block that depends on a ratio of a transistor to a
passive is seen at both ends. ``make crossings`` runs each block's shortest testbench once at
each crossing, outside CI, with ``crossings/dualgain_crossings.toml``, which includes the main
configuration and adds these corners:

============== ======= ========== ====== ================
Corner         Process Supply (V) Temp   Resistors, MIM
============== ======= ========== ====== ================
ss_mimlow      ss      1.71       -20 C  low
ff_mimhigh     ff      1.71       85 C   high
tt_mimhigh     tt      1.8        27 C   high
tt_mimlow      tt      1.8        27 C   low
============== ======= ========== ====== ================

The testbenches are ``pdtb`` (photodiode model), ``trimsteps`` (trim switches and the drawn
trim capacitors), ``sink`` (column sink), ``stab`` (CDS loop), ``startup`` (bias), ``settle``
(hold capacitors, read switches and amplifier, at -20 and 85 C), ``lgfs`` (full scale at
1.71 V) and ``trim`` at its 27 C and 1.8 V point, where the code is picked. The script
writes each run's log under ``build/crossings`` and a summary in ``build/crossings/summary.txt``.

Results
-------

The figures below come from one ``make crossings`` run on the channel as it is committed with
this file: the drawn core from its extracted layout, the other cells from their schematics.
It ran with two testbenches at a time beside a whole sign-off run on the same machine.


==================== ========== ========================== =========== =========== =========== ===========
Row                  Testbench  Limit                      ss_mimlow   ff_mimhigh  tt_mimhigh  tt_mimlow  
==================== ========== ========================== =========== =========== =========== ===========
lg_full_scale        lgfs       >= 500 ke-                 527         725         725         528        
pd_stop              pdtb       >= 0.79, <= 0.81 V         0.8         0.8         0.8         0.8        
pd_transfer          pdtb       <= 0.1 %                   0.00541     0.00541     0.00541     0.00541    
cds_settling         settle     <= 2 us                    0.412       1.01        0.936       0.506      
read_m_high          settle     <= 1.45 V                  1.16        0.931       0.912       1.06       
read_m_low           settle     >= 0 V                     0.295       0.393       0.373       0.345      
read_x_high          settle     <= 0.3 V                   -0.122      -0.148      -0.219      -0.185     
sink_drain_margin    sink       >= 0 V                     0.0586      0.169       0.131       0.0953     
sink_saturation      sink       <= 0.12 V                  0.0894      0.109       0.0943      0.101      
cds_stability        stab       >= 60 deg                  60.9        72.6        69.9        66.2       
bias_startup         startup    <= 10 us                   1.94        2.71        2.53        2.07       
ratio_held           trim       <= 2 %                     0.31        0.1         0.424       0.18       
ratio_trimmed        trim       <= 1 %                     0.31        0.1         0.424       0.18       
trim_step_max        trimsteps  <= 1.5 %                   0.994       1.22        1.22        0.994      
trim_step_min        trimsteps  >= 0.5 %                   0.793       1.03        1.03        0.795      
==================== ========== ========================== =========== =========== =========== ===========

Every row held at every crossing in that run except the trim steps of the ``trimsteps``
testbench at tt with high MIM, where the step from code 5 to 6 read 1.92 % of 114 fF and the
step from code 6 to 7 read 0.41 %. The cause was the testbench, not the bank: it integrated
the current of its hdr source over the stored time points, which missed up to 4 % of the
charge at the corners of each step, by an amount that changed from code to code. The
testbench now counts the charge on a 1 pF integrator. Rerun at the four crossings
(``signoff sim crossings/dualgain_crossings.toml trimsteps``), every step lies within 0.79 to
1.22 % of 114 fF (0.79 to 0.99 % at ss_mimlow, 1.03 to 1.22 % at ff_mimhigh and tt_mimhigh,
0.79 to 0.99 % at tt_mimlow), in line with the AC row ``core_trim`` of the drawn-core
configuration. The trim itself picked codes 9 to 13 at the crossings and met 20 within
0.42 %.

The ss_mimlow stability margin, 60.9 deg, is the lowest of all corners and crossings.
