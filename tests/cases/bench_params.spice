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

* Replicas of MKS and MP for the sink loop bench, passing 1 mA per volt of the net that stands for their current
.subckt replica_mks d g s b
Bdevice d s I = v(g) * 1m
.ends
.subckt replica_mp d g s b
Bdevice s d I = v(g) * 1m
.ends

* Replica of the bleeder at the macro model's value
.param rbleed=300k
.subckt replica_rb a b
Rdevice a b {rbleed}
.ends

* Read the VDSAT probes, and count one finger each of MKS and MP
.control
set vdsat_m11 = @m.xreplica.xdevice.msky130_fd_pr__nfet_01v8[vdsat]
set vdsat_m8 = @m.xreplica8.xdevice.msky130_fd_pr__nfet_01v8[vdsat]
set vdsat_m8c = @m.xreplica8c.xdevice.msky130_fd_pr__nfet_01v8[vdsat]
set mks_fingers = 1
set mp_fingers = 1
.endc
