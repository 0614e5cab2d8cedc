* stand-in precharge: each column closes a switch to VDD while PCB is low, so its charge time is set by the test
.subckt rom_precharge BL0 BL1 BL2 BL3 PCB VDD
S0 VDD BL0 VDD PCB sw
S1 VDD BL1 VDD PCB sw
S2 VDD BL2 VDD PCB sw
S3 VDD BL3 VDD PCB sw
.model sw sw vt=0.6 vh=0.01 ron={ron} roff=1e12
.ends rom_precharge
.subckt rom_bittile BL0 BL1 BL2 BL3 WL0 WL1 WL2 WL3 VSS
C0 BL0 VSS {c0}
C1 BL1 VSS {c1}
C2 BL2 VSS {c2}
C3 BL3 VSS {c3}
.ends rom_bittile
