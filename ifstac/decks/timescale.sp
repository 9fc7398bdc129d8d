* Ifstac time-scale deck: the fanout-of-one delay of sg13g2_inv_1 at one corner.
* Five inverters in a chain; the delay is half the time from n2's rising
* crossing of VDD/2 to n4's.  The window is long (20 us) and the internal step
* capped at 5 ns, so that the same deck serves 1.2 V (28 ps) and 0.3 V (67 ns);
* the step control of ngspice resolves each edge.  Ifstac reads only the ratio
* of two such delays (kit.Kit.time_scale), to stretch its benches' times.
* Run by hand: copy the kit's libs.tech/ngspice/.spiceinit here, set
* PDK_ROOT and PDK=ihp-sg13g2, then `ngspice -b deck.sp`.
.lib '@{corner_lib}' @{section}
.include '@{cell_spice}'
.options num_threads=1
.temp @{temp}

VDD vdd 0 @{vdd}
VIN n0 0 PWL(0 0 1n 0 1.02n @{vdd})
X1 n1 n0 vdd 0 sg13g2_inv_1
X2 n2 n1 vdd 0 sg13g2_inv_1
X3 n3 n2 vdd 0 sg13g2_inv_1
X4 n4 n3 vdd 0 sg13g2_inv_1
X5 n5 n4 vdd 0 sg13g2_inv_1

.tran 1p 20u 0 5n
.measure tran t2 when v(n2)=@{half} rise=1
.measure tran t4 when v(n4)=@{half} rise=1
.measure tran d param='(t4-t2)/2'
.end
