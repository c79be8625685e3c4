read-stack current of 40 stacks with the kit's mismatch, both gates at vdd and the drain at vdd

.param vdd=1.2
.param w_upper=0.42 l_upper=1 w_lower=0.42 l_lower=0.15

.subckt stack drain vdd
xupper drain vdd middle 0 sky130_fd_pr__nfet_01v8 W={w_upper} L={l_upper} nf=1 ad={w_upper*0.29} as={w_upper*0.29}
+ pd={2*(w_upper+0.29)} ps={2*(w_upper+0.29)}
xlower middle vdd 0 0 sky130_fd_pr__nfet_01v8 W={w_lower} L={l_lower} nf=1 ad={w_lower*0.29} as={w_lower*0.29}
+ pd={2*(w_lower+0.29)} ps={2*(w_lower+0.29)}
.ends

.subckt eight_stacks drain vdd
vsense1 drain d1 0
x1 d1 vdd stack
vsense2 drain d2 0
x2 d2 vdd stack
vsense3 drain d3 0
x3 d3 vdd stack
vsense4 drain d4 0
x4 d4 vdd stack
vsense5 drain d5 0
x5 d5 vdd stack
vsense6 drain d6 0
x6 d6 vdd stack
vsense7 drain d7 0
x7 d7 vdd stack
vsense8 drain d8 0
x8 d8 vdd stack
.ends

vsupply vdd 0 {vdd}
xa vdd vdd eight_stacks
xb vdd vdd eight_stacks
xc vdd vdd eight_stacks
xd vdd vdd eight_stacks
xe vdd vdd eight_stacks

.control
op
let current = vector(40)
let index = 0
foreach group a b c d e
  foreach row 1 2 3 4 5 6 7 8
    let current[index] = i(v.x{$group}.vsense{$row})*1e6
    let index = index + 1
  end
end
let stack_mean_ua = mean(current)
let stack_sigma_ua = sqrt(mean((current - stack_mean_ua)^2)*40/39)
let stack_sigma_pct = 100*stack_sigma_ua/stack_mean_ua
print stack_mean_ua stack_sigma_ua stack_sigma_pct
.endc
.end
