model comp_offset: comparator input offset by bisection over single decisions
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST

* SUPPLIES AND COMMON MODE
vdda VDDA 0 {vdd}
vddl VDDL 0 {vddl}
ren VDDA BIAS_EN 10k
xbias BIAS_EN IB1 IB2 VCMI VCMO VCMC VDDA 0 bias
xib1 IB1 IB1 VDDA VDDA sg13_hv_pmos w=16u l=4u ng=4
xib2 IB2 IB2 VDDA VDDA sg13_hv_pmos w=16u l=4u ng=4

* INPUT
* The difference is split evenly about VCMC, which is where the sum leaves SP and SN.
vdiff DIFF 0 dc 0
esp SP VCMC DIFF 0 0.5
esn SN VCMC DIFF 0 -0.5

* LATCH
* One decision per run, from precharge, read on the StrongARM's own outputs while LATCH is high.
vlatch LATCH 0 pulse(0 {vdd} 5n 0.3n 0.3n 40n 100n)

xdut SP SN LATCH BIAS_EN D DB DL VDDA VDDL 0 comp
cwd D 0 20f
cwdb DB 0 20f

.control
set num_threads=1
* The range is off centre so that no step lands on exactly 0 V, where the symmetric schematic does
* not resolve within the window.
let low = -0.0301
let high = 0.0299
let steps = 0
let unresolved = 0

* BISECTION
* on above op means SP was taken as the higher input. An input that leaves the StrongARM unresolved
* 25 ns after LATCH rises lies within its regeneration limit of the offset, so the search stops there.
while steps < 14
  let middle = (low + high)/2
  alter vdiff dc = middle
  tran 0.05n 30n 0 0.5n
  let last = length(v(xdut.op)) - 1
  let decision = v(xdut.on)[last] - v(xdut.op)[last]
  if abs(decision) < 0.5*v(VDDA)[last]
    let low = middle
    let high = middle
    let unresolved = 1
    let steps = 14
  else
    if decision > 0
      let high = middle
    else
      let low = middle
    end
    let steps = steps + 1
  end
  destroy
end
let offset_v = (low + high)/2
let width_v = high - low
print offset_v width_v low high unresolved > comp_offset.values
.endc
.end
