* start-up aid for the CMFB node

* The CMFB node holds only charge, so an operating point leaves it anywhere. For the operating
* point alone, a 1 Gohm bridge across Cc carries the voltage that the switched capacitor leaves
* on it in steady state, the difference of the two replicas. The bridge carries no current once
* the transient starts, so the circuit's own CMFB holds the node from then on, and a supply
* ramp (ramp=1) leaves it out altogether.
.subckt ph_cmfb_start vtail vcmfb vtref vcref ramp=0
Ebcc bcc vcmfb vtref vcref 1
Bbcc vtail bcc i={(1 - ramp)*1e-9}*v(vtail, bcc)*(time > 0 ? 0 : 1)
.ends ph_cmfb_start

Xaid xdut.xamp.vtail xdut.xamp.vcmfb xdut.xamp.vtref xdut.xamp.vcref ph_cmfb_start ramp={ramp}
