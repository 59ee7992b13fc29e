* iref_src: the bench's 50 uA reference (stands for the chip's bandgap/PTAT reference).
* Outside the IP, so one ideal DC source is allowed here; it feeds the diode of an hv pMOS
* 1:1 mirror from VDDA, so OUT has the real compliance of an hv pMOS (design review R4): when
* the macro pulls IREF up to VDDA in power-down, the mirror drops out and gives only leakage.
.subckt iref_src OUT VDDA VSS
* the ideal 50 uA reference, sunk out of the pMOS diode
Iref   pg VSS DC 50u
* diode and output of the 1:1 mirror; W=10u L=1u: |VGS| about 0.95 V at 50 uA, long L for
* output resistance (about 0.5 % current change per volt of compliance)
Xpd    pg pg VDDA VDDA sg13_hv_pmos w=10u l=1u ng=2
Xpo    OUT pg VDDA VDDA sg13_hv_pmos w=10u l=1u ng=2
.ends iref_src
