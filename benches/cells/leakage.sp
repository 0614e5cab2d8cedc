supply current of each cell, static in its standby state
* cells: rom_predec rom_rowdec rom_wldrv rom_precharge rom_rowdec2 rom_selbuf rom_colmux2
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
Vdec2 vdec2 0 {vdd}
Xdec2 vss vss x2 vdec2 vss rom_rowdec2
Vsel vsel 0 {vdd}
Xsel vss s sb vsel vss rom_selbuf
* mux output pulled to 0 V by its inputs through the selected device, across the off precharge pfet
Vmux vmux 0 {vdd}
Xmux vss vss out vss vmux vmux vmux vss rom_colmux2

.control
set num_threads=1
op
let predec_na = -i(vpre) * 1e9
let rowdec_na = -i(vdec) * 1e9
let wldrv_na = -i(vdrv) * 1e9
let precharge_na = -i(vpch) * 1e9
let rowdec2_na = -i(vdec2) * 1e9
let selbuf_na = -i(vsel) * 1e9
let colmux2_na = -i(vmux) * 1e9
echo "predec_na = $&predec_na"
echo "rowdec_na = $&rowdec_na"
echo "wldrv_na = $&wldrv_na"
echo "precharge_na = $&precharge_na"
echo "rowdec2_na = $&rowdec2_na"
echo "selbuf_na = $&selbuf_na"
echo "colmux2_na = $&colmux2_na"
.endc
.end
