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

| Cell | Contents |
|---|---|
| dg_pixel | storage node (MIM part of C_SN), pfet reset, lvt source follower with its body on its source, CMOS gate to hdr, HDR base capacitor |
| dg_trim | five swapped MIM pairs of equal perimeter, binary steps of 1 % of 114 fF, idle plates held at vdd during reset |
| dg_colbias | one W 40 / L 8 nfet sink of 5 uA |
| dg_sh | four 0.5 pF MIM hold capacitors, top-plate and bottom-plate switches, read switches |
| dg_cds | folded-cascode OTA with nfet input pair and its autozero switch |
| dg_bias | constant-gm reference on res_high_po with start-up, and the mirrors |
| dg_seq | the frame sequencer, synthesisable SystemVerilog |

The channel netlist is `cells/dg_channel.sp`. The photodiode is a testbench model,
`bench/pd_model.sp`.

## Results

RESULTS_TABLE

## Set-up and use

You need the tools of this machine's kind: ngspice 45 with d_cosim and Icarus support, Icarus
Verilog, Python 3 and the sky130A PDK under `$PDK_ROOT`. The sign-off tool `signoff` must be
on the path: it is a tool the project needs, not part of it. Only a last line of
`SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means every failure is on the pending list.

Run the main job, one whole-channel frame at tt with a 20 ke- packet, which prints both CDS
outputs (`hg_mv`, `lg_mv`) and writes `build/frame.png`:

    make frame

Run the tests, which install nothing: the Python tests, then `signoff run` on each
configuration in `signoff/`, then the pending list:

    make test

On a fresh machine, `bash .ci/run` installs the Python packages (pytest, numpy, matplotlib) and
Debian's make and patch where they are missing, then runs `make test`.

## Files

| Folder | Contents |
|---|---|
| cells | leaf blocks and the channel netlist |
| rtl | sequencer |
| bench | testbenches, the photodiode model and the sequencer's d_cosim drive |
| dualgain | trim procedure, noise estimate, full-scale and INL measurement, fits, gm/ID tables, frame plot |
| tests | pytest tests, their inputs in `tests/cases`, planted faults in `tests/faults` |
| signoff | sign-off configuration, the locked limits and the pending list |
| doc | design review table, design notes and design failures |
