* start-up aid for the CMFB node

* The CMFB node holds only charge, so an operating point leaves it anywhere. A 1 Gohm bridge
* across Cc carries the voltage that the switched capacitor leaves on it in steady state, the
* difference of the two replicas. Its time constant is over 0.1 ms, so a transient of a few
* microseconds keeps the circuit's own CMFB. A supply ramp (ramp=1) opens it.
Ebcc bcc xdut.xamp.vcmfb xdut.xamp.xcmfb.vtref xdut.xamp.xcmfb.vcref {1-ramp}
Rbcc xdut.xamp.vtail bcc {ramp > 0.5 ? 1e18 : 1e9}
