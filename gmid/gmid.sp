gm/id sweep of one device
.lib LIBFILE CORNER
.temp TEMP
vd d 0 VDS
vg g 0 0
vb b 0 0
xm d g 0 b sky130_fd_pr__DEVICE_01v8 w=WIDTH l=LENGTH ad={0.29*WIDTH} as={0.29*WIDTH} pd={2*(WIDTH+0.29)} ps={2*(WIDTH+0.29)}
.save @m.xm.msky130_fd_pr__DEVICE_01v8[id] @m.xm.msky130_fd_pr__DEVICE_01v8[gm] @m.xm.msky130_fd_pr__DEVICE_01v8[gds] @m.xm.msky130_fd_pr__DEVICE_01v8[cgg] @m.xm.msky130_fd_pr__DEVICE_01v8[vth]
.dc vg 0 VGSMAX 0.02
.control
set num_threads=1
run
wrdata OUTFILE @m.xm.msky130_fd_pr__DEVICE_01v8[id] @m.xm.msky130_fd_pr__DEVICE_01v8[gm] @m.xm.msky130_fd_pr__DEVICE_01v8[gds] @m.xm.msky130_fd_pr__DEVICE_01v8[cgg] @m.xm.msky130_fd_pr__DEVICE_01v8[vth]
.endc
.end
