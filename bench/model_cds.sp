* Sampling and subtraction gains for the channel model

.include bench/channel_dut.inc
.param code=16

* SN from a source, with the reset and the HDR gate off, so the column follows the source
Vlow low 0 0
Rrst low rst 1k
Rhdr low hdr 1k
Rsn sn_source sn 1k
