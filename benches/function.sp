* Stack current at the tested codes of both ranges, whole circuit in transient
.include design/stack_bias.spice
.include benches/pa_stack.spice
.include benches/rig.spice

VDDA_SRC vdda_s 0 {vdd}
VPA_SRC vpa_s 0 {vpa}
IREF_SRC iref 0 10u
XDUT vdda vpa 0 iref code0 code1 code2 code3 code4 code5 range vg1 vg2 vg3 stack_bias

* CODE SCHEDULE
* 10 us a step: low range 0 1 8 31 32 63, then high range 63 32 31 8 1 0.
VCODE vcode 0 PWL(0u 0 10u 0 10.001u 1 20u 1 20.001u 8 30u 8 30.001u 31 40u 31 40.001u 32 50u 32 50.001u 63 70u 63 70.001u 32 80u 32 80.001u 31 90u 31 90.001u 8 100u 8 100.001u 1 110u 1 110.001u 0)
VRANGE vrange 0 PWL(0u 0 60u 0 60.001u 1)

.control
save i(vstack)
tran 50n 120u

* LAST MICROSECOND OF EACH STEP
meas tran i00 avg i(vstack) from=9u to=10u
meas tran i01 avg i(vstack) from=19u to=20u
meas tran i02 avg i(vstack) from=29u to=30u
meas tran i03 avg i(vstack) from=39u to=40u
meas tran i04 avg i(vstack) from=49u to=50u
meas tran i05 avg i(vstack) from=59u to=60u
meas tran i06 avg i(vstack) from=69u to=70u
meas tran i07 avg i(vstack) from=79u to=80u
meas tran i08 avg i(vstack) from=89u to=90u
meas tran i09 avg i(vstack) from=99u to=100u
meas tran i10 avg i(vstack) from=109u to=110u
meas tran i11 avg i(vstack) from=119u to=120u

echo "0 0 $&i00" > function.txt
echo "0 1 $&i01" >> function.txt
echo "0 8 $&i02" >> function.txt
echo "0 31 $&i03" >> function.txt
echo "0 32 $&i04" >> function.txt
echo "0 63 $&i05" >> function.txt
echo "1 63 $&i06" >> function.txt
echo "1 32 $&i07" >> function.txt
echo "1 31 $&i08" >> function.txt
echo "1 8 $&i09" >> function.txt
echo "1 1 $&i10" >> function.txt
echo "1 0 $&i11" >> function.txt
.endc
.end
