* Bench parameters for the macro-model cases
.param ibias=0.5u

* Replicas of M11, M8 and M8C, and their VDSAT probes, as the sizes file writes them
.subckt replica_m11 d g s b
Xdevice d g s b sky130_fd_pr__nfet_01v8 w=6 l=0.35
.ends
.subckt replica_m8 d g s b
Xdevice d g s b sky130_fd_pr__nfet_01v8 w=4 l=8
.ends
.subckt replica_m8c d g s b
Xdevice d g s b sky130_fd_pr__nfet_01v8 w=4 l=1
.ends
.control
set vdsat_m11 = @m.xreplica.xdevice.msky130_fd_pr__nfet_01v8[vdsat]
set vdsat_m8 = @m.xreplica8.xdevice.msky130_fd_pr__nfet_01v8[vdsat]
set vdsat_m8c = @m.xreplica8c.xdevice.msky130_fd_pr__nfet_01v8[vdsat]
.endc
