skew: held residue with CK2D moved against CK2
* ----------------------------------------------------------------------
* skew.sp   Settling circuit with CK2D skewed by {skew}
* ----------------------------------------------------------------------
* The 10 MS/s edges with both CK2D edges moved by skew, so CK2D falls
* 0.8 ns or 1.2 ns after CK2 at 200 ps each way. skew has no default, so
* a run must set it (make skew).

.param per=100n t1f=45.0n tsf=45.5n t2r=48.0n t2f=97.0n t2dr={51.5n+skew} t2df={98.0n+skew}
.include ../netlist/bootstrap_switch.sp
.include ../netlist/mdac_core.sp
.include settle_body.sp
.end
