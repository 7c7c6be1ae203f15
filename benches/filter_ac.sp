Loop filter admittance at three frequencies

* The caller includes the kit header and the cells and sets vdd, vctrl and the
* frequencies f0, f1 and f2 (Hz). Each run prints the real and imaginary part of
* the admittance into vctrl.

.csparam f0={f0}
.csparam f1={f1}
.csparam f2={f2}

vin vctrl 0 dc {vctrl} ac 1
xlf vctrl 0 loopfilter

.control
set num_threads=1

ac lin 1 $&f0 $&f0
let y = -i(vin)
let y_real = real(y)
let y_imag = imag(y)
echo "y0_real = $&y_real"
echo "y0_imag = $&y_imag"

ac lin 1 $&f1 $&f1
let y = -i(vin)
let y_real = real(y)
let y_imag = imag(y)
echo "y1_real = $&y_real"
echo "y1_imag = $&y_imag"

ac lin 1 $&f2 $&f2
let y = -i(vin)
let y_real = real(y)
let y_imag = imag(y)
echo "y2_real = $&y_real"
echo "y2_imag = $&y_imag"
.endc

.end
