step guard: a slow and a fast window, each enabled through an adc_bridge, between quiet stretches
* The RC below moves slowly, so outside the windows only the 5 ns maximum step bounds the step.
.include ../../benches/step_guard.spice
vslow eslow 0 pwl 0 0 10n 0 10.1n 1 30n 1 30.1n 0
vfast efast 0 pwl 0 0 40n 0 40.1n 1 50n 1 50.1n 0
rslow eslow 0 1k
rfast efast 0 1k
vs s 0 sin 0 1 1meg
rs s n 1k
cs n 0 1p
aadc [eslow efast] [dslow dfast] adcm
.model adcm adc_bridge in_low=0.5 in_high=0.5 rise_delay=1p fall_delay=1p
xguard dslow dfast step_guard
.control
tran 10p 70n 0 5n
let k = 1
while k < length(time)
  let t = time[k]
  let h = time[k] - time[k-1]
  echo STEP $&t $&h
  let k = k + 1
end
.endc
.end
