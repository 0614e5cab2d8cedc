supply current of each cell, static in its standby state
* cells: rom_predec rom_rowdec rom_wldrv rom_precharge
.include corner.inc
.include netlists.inc

Vss vss 0 0
* each cell on its own supply so that its current is read alone
Vpre vpre 0 {vdd}
Xpre vss vss p0 p1 p2 p3 vpre vss rom_predec
Vdec vdec 0 {vdd}
Xdec vss vss vss x vdec vss rom_rowdec
Vdrv vdrv 0 {vdd}
Xdrv vss vss wl vdrv vss rom_wldrv
* precharge off with its bitlines held at 0 V, the worst case
Vpch vpch 0 {vdd}
Xpch vss vss vss vss vpch vpch rom_precharge

.control
set num_threads=1
op
let predec_na = -i(vpre) * 1e9
let rowdec_na = -i(vdec) * 1e9
let wldrv_na = -i(vdrv) * 1e9
let precharge_na = -i(vpch) * 1e9
echo "predec_na = $&predec_na"
echo "rowdec_na = $&rowdec_na"
echo "wldrv_na = $&wldrv_na"
echo "precharge_na = $&precharge_na"
.endc
.end
