time-step error of the trapezoidal rule on an ideal 1.5 GHz LC tank
* ----------------------------------------------------------------------------
* lc_step.sp    frequency of an ideal LC read at several time steps
* ----------------------------------------------------------------------------
* Run by hand (ngspice -b benches/lc_step.sp), outside signoff: it holds no
* kit device. The trapezoidal rule keeps an LC's amplitude but reads its
* frequency low by about (w h)^2 / 12 at a step h, so this deck gives the
* offset that the 20 ps step of whole puts on its frequency figure.
L1       a        0        10n
C1       a        0        1.1258p          $ 1 / (2 pi sqrt(L C)) = 1500.0 MHz
R1       a        0        100k             $ Q of 1000, to keep the ring
I1       0        a        pwl(0 0 1n 0 1.01n 1m 1.02n 0 2n 0)

.options method=trap reltol=1e-3

.control
foreach step 2p 10p 15p 20p
  tran $step 100n 0 $step
  meas tran first when v(a)=1e-4 rise=10 > /dev/null
  meas tran last when v(a)=1e-4 rise=110 > /dev/null
  let f = 100 / (last - first) / 1e6
  echo "step $step: $&f MHz"
  destroy all
end
.endc
.end
