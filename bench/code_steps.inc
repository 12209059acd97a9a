* Trim codes one per slot, with a counted 1 V step on hdr in each

.param slot=0.4u

* count through the 32 codes, one code per slot
Vt0 t0drv 0 PULSE(0 {vdd} {slot} 1n 1n {slot-1n} {2*slot})
Vt1 t1drv 0 PULSE(0 {vdd} {2*slot} 1n 1n {2*slot-1n} {4*slot})
Vt2 t2drv 0 PULSE(0 {vdd} {4*slot} 1n 1n {4*slot-1n} {8*slot})
Vt3 t3drv 0 PULSE(0 {vdd} {8*slot} 1n 1n {8*slot-1n} {16*slot})
Vt4 t4drv 0 PULSE(0 {vdd} {16*slot} 1n 1n {16*slot-1n} {32*slot})
Rt0 t0drv t0 1k
Rt1 t1drv t1 1k
Rt2 t2drv t2 1k
Rt3 t3drv t3 1k
Rt4 t4drv t4 1k

* reset hdr and the plates after each code change, with hdr at vdd
Vrst rstdrv 0 PULSE(0 {vdd} 20n 1n 1n 100n {slot})
Rrst rstdrv rst 1k

* step hdr down by 1 V after reset and back up before the next code
Vhdr hdrdrv 0 PULSE({vdd} {vdd-1} 200n 20n 20n 140n {slot})
Rhdr hdrdrv hdr 100

* Count the charge that hdr draws on a 1 pF integrator. Integrating the current afterwards
* over the stored time points misses up to 4 % of it at the corners of the step. The 1 Gohm
* keeps the leakage's DC level small and decays by 0.02 % over one step.
Fcount 0 counted Vhdr 1
Ccount counted 0 1p
Rcount counted 0 1G
