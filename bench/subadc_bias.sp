* ----------------------------------------------------------------------
* subadc_bias.sp   Comparator bias of the bisection runs
* ----------------------------------------------------------------------
* The comparators mirror the 10 uA reference diode of the core's OTA. The
* bisection runs leave the core out, so the bench's bias current goes into
* a copy of that diode, drawn as the OTA draws it.

iib     vdd ibias 10u
xmref   ibias ibias 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
