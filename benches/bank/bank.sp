Wicta coarse bank: capacitance across the tank at every code, for its differential nonlinearity

.option klu
.csparam vcode = {vdd}

* SUPPLY
vdd vdd 0 {vdd}

* TANK NODES
* The core holds the tank at about 0.7 V of common mode (cml bench), so a bench source sets that level
* through 10 kOhm on each side, far above the bank's 50 Ohm at 1.6 GHz. The AC current goes in across
* the tank, as the core drives it.
vcm cm 0 0.7
rtp cm tp 10k
rtn cm tn 10k
iac tn tp dc 0 ac 1m

* BANK
* The code sources go through 1 kOhm, as in the osc bench.
vc0 c0s 0 0
vc1 c1s 0 0
vc2 c2s 0 0
vc3 c3s 0 0
vc4 c4s 0 0
rc0 c0s c0 1k
rc1 c1s c1 1k
rc2 c2s c2 1k
rc3 c3s c3 1k
rc4 c4s c4 1k
xbank tp tn c0 c1 c2 c3 c4 vdd 0 dco_bank_coarse

.control
set noaskquit
set wr_singlescale
set wr_vecnames
unset appendwrite

* EVERY CODE
* One operating point and one AC point at 1.6 GHz a code. The capacitance is the imaginary part of the
* admittance across the tank, and the resistors to the common mode add only to its real part.
let code = 0
while code < 32
  let bit0 = vcode*(code % 2)
  let bit1 = vcode*(floor(code/2) % 2)
  let bit2 = vcode*(floor(code/4) % 2)
  let bit3 = vcode*(floor(code/8) % 2)
  let bit4 = vcode*(floor(code/16) % 2)
  alter vc0 dc = $&bit0
  alter vc1 dc = $&bit1
  alter vc2 dc = $&bit2
  alter vc3 dc = $&bit3
  alter vc4 dc = $&bit4
  ac lin 1 1.6e9 1.6e9
  let admittance = 1m/(v(tp) - v(tn))
  let capacitance = imag(admittance)/(2*pi*real(frequency))
  let index = code
  setscale index
  wrdata capacitance.txt capacitance
  set appendwrite
  unset wr_vecnames
  destroy
  let code = code + 1
end
.endc
.end
