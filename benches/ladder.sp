* mocd6 ladder linearity, 10 uA input, SUM and DUM at VB, all 64 words
.param vb=0.40

* Pass vdd to the control section, which cannot read a .param
.csparam supply={vdd}
.include ../build/spice/mocd6.spice

* Feed the input through an ammeter
iin 0 feed 10u
vin feed in 0

* Hold the outputs at VB
vsum sum 0 {vb}
vdum dum 0 {vb}

* Drive B and BN complementary
vb5 b5 0 0
vb4 b4 0 0
vb3 b3 0 0
vb2 b2 0 0
vb1 b1 0 0
vb0 b0 0 0
vbn5 bn5 0 {vdd}
vbn4 bn4 0 {vdd}
vbn3 bn3 0 {vdd}
vbn2 bn2 0 {vdd}
vbn1 bn1 0 {vdd}
vbn0 bn0 0 {vdd}

xdut in sum dum b5 b4 b3 b2 b1 b0 bn5 bn4 bn3 bn2 bn1 bn0 vdd 0 mocd6
vdd vdd 0 {vdd}

.control
set num_threads=1
set numdgt=15

* Collect the currents in a new plot
setplot new
set table = $curplot
let word = vector(64)
let isum = vector(64)
let iin = vector(64)

* Step through every word
let code = 0
while code < 64

  * Set each bit and its complement
  let bit = 0
  while bit < 6
    let on = floor(code / 2^bit) % 2
    alter vb{$&bit} dc = supply * on
    alter vbn{$&bit} dc = supply * (1 - on)
    let bit = bit + 1
  end

  * Solve and keep the currents
  op
  set point = $curplot
  setplot $table
  let word[code] = code
  let isum[code] = {$point}.vsum#branch
  let iin[code] = {$point}.vin#branch
  destroy $point
  let code = code + 1
end

* Write one line per word
set wr_vecnames
set wr_singlescale
wrdata ladder_currents.txt isum iin
.endc
.end
