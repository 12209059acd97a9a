# dualgain

dualgain is an analog hard macro for one readout channel of a global-shutter image sensor on
SKY130 (sky130A, 1.8 V devices only). It reads the charge of one pinned photodiode twice from a
single exposure: first at high gain (HG) on a 6 fF storage node, for a read noise under 25 e-,
then at low gain (LG) with a 114 fF HDR capacitor joined, for a full well of 500 ke- or more.
Both reads are correlated double samples, held on four 0.5 pF capacitors and subtracted in the
charge domain by one OTA with a gain of exactly 1. A 5-bit trim sets the ratio of the two gains
to 20. The pixel follows the dual-gain voltage-sampling pixel of the EuroCMOSHF imager paper
(section III.2).

## Block diagram

```
                 tx                                              vref   vb
                  |                                               |     |
  photodiode ===[TG]==> SN --[lvt follower]--> col --[dg_sh]------+-----+
  (bench model)          |  \                   |     4 x 0.5 pF  |
                 rst --[pfet]  [TG hdr_on]   [dg_colbias]       x, out
                  to vdd         |              ^                 |
                                hdr --[dg_trim] |             [dg_cds] --> out
                               C_HDR0           +--- dg_bias -----+
  dg_seq (10 MHz): rst hdr tx s_lr s_hr s_hs s_ls b_lr b_hr b_hs b_ls az rx_h rd_h rx_l rd_l valid_h valid_l
```

| Cell | Contents | View |
|---|---|---|
| dg_pixel | storage node (MIM part of C_SN), pfet reset, lvt source follower with its body on its source, CMOS gate to hdr with its drivers, kick-down gate on SN, HDR base capacitor | drawn |
| dg_trim_caps | five pairs of MIM capacitors, each a square and a strip of equal perimeter, binary steps of 1 % of 114 fF | drawn |
| dg_trim | the switches and idle holders of the trim plates, idle plates held at vdd during reset | schematic |
| dg_colbias | one W 100 / L 8 nfet sink of 5 uA | schematic |
| dg_sh_caps | four 0.5 pF MIM hold capacitors, each four units in common centroid, with a ring of dummies | drawn |
| dg_sh | top-plate, bottom-plate and read switches with their drivers, the x-side read gates in n-wells on x, the m-side charge dummies and the m-side gates' filtered supply | schematic |
| dg_cds | folded-cascode OTA with nfet input pair and its autozero switch | schematic |
| dg_bias | constant-gm reference on res_high_po with start-up, and the mirrors | schematic |
| dg_seq | the frame sequencer, synthesisable SystemVerilog, placed and routed by the kit's stock flow on sky130hd | RTL |

The channel netlist is `cells/dg_channel.sp`. The photodiode is a testbench model,
`bench/pd_model.sp`. The drawn cells come from one gdstk script, `layout/core.py`, and every
whole-channel testbench simulates them from their extracted layout (capacitance only). The
cells marked schematic are not drawn yet.

| dg_pixel | dg_trim_caps | dg_sh_caps |
|---|---|---|
| ![dg_pixel](doc/layout_dg_pixel.png) | ![dg_trim_caps](doc/layout_dg_trim_caps.png) | ![dg_sh_caps](doc/layout_dg_sh_caps.png) |

The pictures are made by `make layout-png`.

## Results

| Row | Limit | Result (worst) | Where | Source |
|---|---|---|---|---|
| lg_full_scale | at least 500 ke- | 540 ke- | ff, 1.71 V | extracted core |
| lg_inl | at most 1 % FS | 0.20 % FS | ff | extracted core |
| hg_noise | at most 25 e- rms | 19.0 e- rms (estimate) | ff | extracted core |
| ratio_trimmed | at most 1 % | 0.19 % | ff, 27 C, 1.8 V | extracted core |
| ratio_held | at most 2 % | 0.54 % | ff, 85 C, 1.89 V | extracted core |
| cds_settling | at most 2 us | 0.80 us | ss, -20 C | extracted core |
| cds_offset_hg | sigma at most 3 mV | 0.96 mV | tt, 30 samples | extracted core |
| cds_offset_lg | sigma at most 3 mV | 0.92 mV | tt, 30 samples | extracted core |
| power | at most 0.25 mW | 0.065 mW | tt | extracted core |
| model_hg_gain | at most 3 % | 0.15 % | ff | model against extracted core |
| function_tt | 16 to 24 | 20.29 | tt | extracted core |
| function | 16 to 24 | 20.80 | ss | extracted core |
| cds_stability | at least 60 deg | 65.5 deg | ss | extracted core |
| bias_startup | at most 10 us | 2.40 us | ss | schematic |
| seq_bench | 0 failed checks | 0 | | RTL and model in Icarus |
| seq_reset | 0 unknown outputs | 0 | | RTL in Icarus |
| seq_route | 0 violations | 0 | slow and fast | stock flow on sky130hd |
| seq_setup_slack | at least 0 ns | 75.8 ns | slow and fast, 5 % derate | stock flow on sky130hd |
| seq_hold_slack | at least 0 ns | 0.26 ns | slow and fast, 5 % derate | stock flow on sky130hd |
| dynamic_range (stretch) | at least 88 dB | 90.1 dB | ff | model |
| hold_droop (stretch) | at most 2 mV | 1.68 mV | ff, 85 C | extracted core |
| frame_memory_hg (own) | within 5 e- | 0.54 e- | ss | extracted core |
| frame_memory_lg (own) | within 100 e- | -10.9 e- | ff | extracted core |
| dark_hg, dark_lg (own) | within 10 mV of X0 | -1.95, -1.46 mV | ss | extracted core |
| lg_kink (own) | within 0.5 % | 0.34 % | ff, 27 C, 1.8 V | extracted core |
| ratio_merge (own) | within 1 % of 20 | -0.52 % | ss, 27 C, 1.8 V | extracted core |
| supply_read (own) | at most 1 mV | 0.46 mV | ff | extracted core |
| lg_top (own) | within 1 % FS | -0.80 % FS | ff, 1.89 V | extracted core |
| model_lg_gain (own) | at most 3 % | 2.91 % | ff | model against extracted core |
| sn_charge (own) | within 50 e- | **56.7 e-, unmet, pending** | ff | extracted core |
| trim_plate_floor (own) | at least 0 V | 0.89 V | ss | extracted core |
| read_m_high (own) | at most 1.45 V | 1.06 V | ss | extracted core |
| read_m_low (own) | at least 0 V | 0.22 V | ff | extracted core |
| read_x_high (own) | at most 0.3 V over vdd | -0.11 V | ss | extracted core |
| sink_saturation (own) | at most 0.12 V | 0.115 V | ff | extracted core |
| sink_drain_margin (own) | at least 0 V | 0.091 V | ss | extracted core |
| pd_transfer (own) | at most 0.1 % | 0.005 % | every corner | bench model |
| pd_stop (own) | 0.79 to 0.81 V | 0.800 V | every corner | bench model |
| trim_step_min (own) | at least 0.5 % of 114 fF | 0.80 % | ff | extracted core |
| trim_step_max (own) | at most 1.5 % of 114 fF | 1.22 % | ss | extracted core |
| c_sn (own, drawn core) | 5.0 to 7.5 fF | 7.11 fF | ss | extracted |
| core_trim_step_min, _max (own) | 0.5 to 1.5 % of code 16 | 0.86 to 1.16 % | ss, ff | extracted |
| the same, 30 mismatch samples | 0.5 to 1.5 % of code 16 | 0.83 to 1.18 % | tt | extracted |
| hold_m_hg, hold_m_lg (own) | at most 30 fF | 27.8, 24.5 fF | every corner | extracted |
| hold_top_hr, _hs, _lr, _ls (own) | at most 10 fF | 8.2 to 9.1 fF | every corner | extracted |

The figures come from one `bash .ci/run` on a fresh clone of commit 2149815 with an empty
HOME (8 cores, 2029 s on a machine that ran about a quarter slower than earlier in the day),
which ran `signoff run` on both configurations side by side. `signoff/dualgain_core.toml`
ended in SIGNOFF PASS and `signoff/dualgain.toml` in SIGNOFF OPEN: every row was met except
`sn_charge`, which is on the pending list with its attempts. The trim picked codes 11 (ss),
14 (tt) and 18 (ff). The run before it, on the same channel with vref at 1.3 V, took 1277 s
and about 7,600 s summed over the testbenches (11,100 s in the run above); it missed
`lg_full_scale` (471 ke-) and `lg_top` (-1.83 %) at ff and 1.71 V, which set vref at 1.22 V.
A last run on commit 109eecc, whose sequencer only folds its precharge windows into two
functions, gave the same figures in 1719 s and 9,900 s summed over the testbenches, with the
same verdicts. CI prints the seconds of each testbench at its end. "Extracted core" means the whole-channel
testbenches with dg_pixel, dg_trim_caps and dg_sh_caps from their extracted layouts
(capacitance only) and the other cells from their schematics. "Extracted" means the drawn
cells alone, with DRC clean in KLayout and Magic and LVS matched. signoff's own table calls
every row whose netlist mixes extracted and schematic cells "met on the schematic". The noise
figure is an estimate from .noise, kT/C and the shot noise of the charge moved on SN, because
ngspice has no periodic noise analysis. The model rows compare the real-number model, whose
parameters come from block simulations of the same netlist at the same corner, with the HG
and LG gains of the transistors. All eight planted faults were caught: four in the circuits
(`bottom_plates_on_vref`, `out_load_in_picofarads`, `startup_gate_on_vss` and
`sink_copy_narrow`, the last of which also moves the model), one in the layout
(`dummy_ring_on_hr_bot`) and three in the logic (`second_tx_with_hdr`,
`valid_l_without_reset` and `no_plate_precharge`, the last caught by `frame_memory_hg`).
The rows of the hold-and-read path, and their first figures on the signed-off channel, are
in the notes on the hold-and-read path under `doc/notes`.

The user guide is the datasheet, `doc/datasheet.rst`: pins, sequence and timing, trim,
results and the main curves. `make datasheet` rebuilds its tables and plots from the runs in
`build/signoff` (or `RUNS=...`) and the model's records in `build/model`.

Four records are kept outside CI: the model's long records (`make model-records`, results in
the model notes under `doc/notes`), the crossing corners (`make crossings`, results in the
crossing notes under `doc/`), a 300-sample offset run (`make offset300` in the offset notes, 0.81 mV HG and 0.80 mV LG of sigma on this channel)
and the LG slope from 2 to 150 ke- through the HG clip at each corner (`make lg-slope`, in
`build/lg_slope.txt`). The crossings were not run again on this channel.

![One frame at tt with a 20 ke- packet](doc/frame_tt.png)

The plot is made by `make frame` (`dualgain/plot.py` on the frame testbench's waveforms).

## Set-up and use

You need the tools of this machine's kind: ngspice 45 with d_cosim and Icarus support, Icarus
Verilog, Yosys and OpenROAD with the OpenROAD flow scripts under `$FLOW_HOME`, Python 3 and
the sky130A PDK under `$PDK_ROOT`. The sign-off tool `signoff` must be
on the path: it is a tool the project needs, not part of it. Only a last line of
`SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means every failure is on the pending list.

Run the main job, one whole-channel frame at tt with a 20 ke- packet, which prints both CDS
outputs (`hg_mv`, `lg_mv`) and writes `build/frame.png`:

    make frame

Run the tests: the Python tests, then `signoff run` on each configuration in `signoff/`, then
the pending list:

    make test

Work on one part at a time with `signoff sim signoff/dualgain.toml BENCH --corner tt`, or
run the sequencer's testbench and reset test in Icarus with `make seq`.

Both commands first install what they need on a fresh machine (pytest, numpy, matplotlib and
gdstk from PyPI, and Debian's patch where it is missing), and draw the core before any
simulation. CI runs `bash .ci/run`, which adds make
where it is missing and then runs `make test`.

## Files

| Folder | Contents |
|---|---|
| cells | leaf blocks and the channel netlist |
| rtl | sequencer |
| model | real-number SystemVerilog model of the channel and its frame runner |
| flow | stock-flow configuration and constraints of the sequencer on sky130hd |
| bench | testbenches, the photodiode model, the sequencer's d_cosim drive and its Icarus testbenches |
| dualgain | trim procedure, noise estimate, full-scale and INL measurement, model parameters and records, sequencer and flow runners, datasheet generator, fits, gm/ID tables, frame plot |
| layout | gdstk script of the drawn core |
| tests | pytest tests, their inputs in `tests/cases`, planted faults in `tests/faults` |
| signoff | sign-off configurations (the channel, and the drawn core), the locked limits and the pending list |
| crossings | configuration and script of the crossing runs outside CI |
| doc | datasheet, design review table, design notes and design failures |
