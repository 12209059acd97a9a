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
  dg_seq (10 MHz): rst hdr tx s_lr s_hr s_hs s_ls b_lr b_hr b_hs b_ls az rd_h rd_l valid_h valid_l
```

| Cell | Contents | View |
|---|---|---|
| dg_pixel | storage node (MIM part of C_SN), pfet reset, lvt source follower with its body on its source, CMOS gate to hdr with its drivers, kick-down gate on SN, HDR base capacitor | drawn |
| dg_trim_caps | five pairs of MIM capacitors, each a square and a strip of equal perimeter, binary steps of 1 % of 114 fF | drawn |
| dg_trim | the switches and idle holders of the trim plates, idle plates held at vdd during reset | schematic |
| dg_colbias | one W 100 / L 8 nfet sink of 5 uA | schematic |
| dg_sh_caps | four 0.5 pF MIM hold capacitors, each four units in common centroid, with a ring of dummies | drawn |
| dg_sh | top-plate, bottom-plate and read switches with their drivers | schematic |
| dg_cds | folded-cascode OTA with nfet input pair and its autozero switch | schematic |
| dg_bias | constant-gm reference on res_high_po with start-up, and the mirrors | schematic |
| dg_seq | the frame sequencer, synthesisable SystemVerilog | RTL |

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
| lg_full_scale | at least 500 ke- | 538.7 ke- | ff, 1.71 V | schematic |
| lg_inl | at most 1 % FS | 0.037 % FS | tt | schematic |
| hg_noise | at most 25 e- rms | 20.9 e- rms (estimate) | ff | schematic |
| ratio_trimmed | at most 1 % | 0.29 % | ss, 27 C, 1.8 V | schematic |
| ratio_held | at most 2 % | 0.91 % | ff, 85 C, 1.89 V | schematic |
| cds_settling | at most 2 us | 0.35 us | ss, -20 C | schematic |
| cds_offset_hg | sigma at most 3 mV | 1.97 mV | tt, 30 samples | schematic |
| cds_offset_lg | sigma at most 3 mV | 1.96 mV | tt, 30 samples | schematic |
| power | at most 0.25 mW | 0.053 mW | tt | schematic |
| function_tt | 16 to 24 | 21.15 | tt | schematic |
| function | 16 to 24 | 20.94 to 21.15 | every corner | schematic |
| cds_stability | at least 60 deg | 71.2 deg | ss | schematic |
| bias_startup | at most 10 us | 0.81 us | ss | schematic |
| hold_droop (stretch) | at most 2 mV | 0.45 mV | ff, 85 C | schematic |
| model_hg_gain | at most 3 % | not built | | model |
| dynamic_range (stretch) | at least 88 dB | not built | | model |
| seq_bench, seq_reset | 0 | not built | | |
| seq_route, seq_setup_slack, seq_hold_slack | 0, at least 0 ns | not built | | |
| trim_plate_floor (own) | at least 0 V | 1.12 V | ff | schematic |
| read_m_high (own) | at most 1.45 V | 0.93 V | ff | schematic |
| read_m_low (own) | at least 0 V | 0.14 V | ff | schematic |
| read_x_high (own) | at most 0.3 V over vdd | -0.04 V | ff | schematic |
| pd_transfer (own) | at most 0.1 % | 0.005 % | tt | bench model |
| pd_stop (own) | 0.79 to 0.81 V | 0.800 V | every corner | bench model |
| trim_step_min (own) | at least 0.5 % | 0.83 % | ff | schematic |
| trim_step_max (own) | at most 1.5 % | 1.24 % | ss | schematic |

Every figure comes from one run of `signoff run signoff/dualgain.toml` (through
`bash .ci/run` on a fresh clone, 791 s on 8 cores) on the schematic netlists with estimated
wire loads, at the three corners of the locked limits. No layout is
drawn yet, so nothing is from an extraction, and the model rows are not built. The run ended
in SIGNOFF OPEN: every row that is not met is on `signoff/pending`. The noise figure is an
estimate from .noise plus kT/C, because ngspice has no periodic noise analysis.

![One frame at tt with a 20 ke- packet](doc/frame_tt.png)

The plot is made by `make frame` (`dualgain/plot.py` on the frame testbench's waveforms).

## Set-up and use

You need the tools of this machine's kind: ngspice 45 with d_cosim and Icarus support, Icarus
Verilog, Python 3 and the sky130A PDK under `$PDK_ROOT`. The sign-off tool `signoff` must be
on the path: it is a tool the project needs, not part of it. Only a last line of
`SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means every failure is on the pending list.

Run the main job, one whole-channel frame at tt with a 20 ke- packet, which prints both CDS
outputs (`hg_mv`, `lg_mv`) and writes `build/frame.png`:

    make frame

Run the tests: the Python tests, then `signoff run` on each configuration in `signoff/`, then
the pending list:

    make test

Both commands first install what they need on a fresh machine (pytest, numpy, matplotlib and
gdstk from PyPI, and Debian's patch where it is missing), and draw the core before any
simulation. CI runs `bash .ci/run`, which adds make
where it is missing and then runs `make test`.

## Files

| Folder | Contents |
|---|---|
| cells | leaf blocks and the channel netlist |
| rtl | sequencer |
| bench | testbenches, the photodiode model and the sequencer's d_cosim drive |
| dualgain | trim procedure, noise estimate, full-scale and INL measurement, fits, gm/ID tables, frame plot |
| layout | gdstk script of the drawn core |
| tests | pytest tests, their inputs in `tests/cases`, planted faults in `tests/faults` |
| signoff | sign-off configurations (the channel, and the drawn core), the locked limits and the pending list |
| crossings | configuration and script of the crossing runs outside CI |
| doc | design review table, design notes and design failures |
