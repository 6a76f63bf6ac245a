* CODE STAIRCASE
* 8 us for codes 0 to 3 and 3 us to code 7, where the mirrors run on under a microampere, then
* 1.5 us a code. A short dwell leaves the same fraction of each one-LSB step unsettled, which
* cancels in the difference of neighbouring codes.
* Each edge ramps over 50 ns. The rig's bits change where the code rounds to its next value, in the
* middle of the ramp, so every code is still held 1.5 us from its own change to the next one, and
* the run ends half an edge after the last hold. A ramp's end restarts the integration with a step
* of a fraction of a nanosecond, and 1 ns ramps took twice the transient iterations.
VCODE vcode 0 DC 0 PWL(0 0 8u 0 8.05u 1 16u 1 16.05u 2 24u 2 24.05u 3 32u 3 32.05u 4 35u 4 35.05u 5
+ 38u 5 38.05u 6 41u 6 41.05u 7 44u 7 44.05u 8 45.5u 8 45.55u 9 47u 9 47.05u 10 48.5u 10 48.55u 11
+ 50u 11 50.05u 12 51.5u 12 51.55u 13 53u 13 53.05u 14 54.5u 14 54.55u 15 56u 15 56.05u 16 57.5u 16
+ 57.55u 17 59u 17 59.05u 18 60.5u 18 60.55u 19 62u 19 62.05u 20 63.5u 20 63.55u 21 65u 21
+ 65.05u 22 66.5u 22 66.55u 23 68u 23 68.05u 24 69.5u 24 69.55u 25 71u 25 71.05u 26 72.5u 26
+ 72.55u 27 74u 27 74.05u 28 75.5u 28 75.55u 29 77u 29 77.05u 30 78.5u 30 78.55u 31 80u 31
+ 80.05u 32 81.5u 32 81.55u 33 83u 33 83.05u 34 84.5u 34 84.55u 35 86u 35 86.05u 36 87.5u 36
+ 87.55u 37 89u 37 89.05u 38 90.5u 38 90.55u 39 92u 39 92.05u 40 93.5u 40 93.55u 41 95u 41
+ 95.05u 42 96.5u 42 96.55u 43 98u 43 98.05u 44 99.5u 44 99.55u 45 101u 45 101.05u 46 102.5u 46
+ 102.55u 47 104u 47 104.05u 48 105.5u 48 105.55u 49 107u 49 107.05u 50 108.5u 50 108.55u 51
+ 110u 51 110.05u 52 111.5u 52 111.55u 53 113u 53 113.05u 54 114.5u 54 114.55u 55 116u 55
+ 116.05u 56 117.5u 56 117.55u 57 119u 57 119.05u 58 120.5u 58 120.55u 59 122u 59 122.05u 60
+ 123.5u 60 123.55u 61 125u 61 125.05u 62 126.5u 62 126.55u 63)
.csparam staircase_end = 128.025e-6
