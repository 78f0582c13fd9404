noise figure of a 6 dB matched attenuator at 85 C against the source temperature
* f is the total output noise power over the output noise power of the source
* resistor alone, from the vectors onoise_spectrum and onoise_r<source> of each
* noise run. inoise_spectrum^2/(4 k t r) of the source is printed as a check.

* (a) every resistor at 85 C
va sa 0 dc 0 ac 1
rsa sa ina 50
r1a ina ma {50/3}
r2a ma 0 {200/3}
r3a ma outa {50/3}
rla outa 0 50 noisy=0

* (b) source resistor at 290 K
vb sb 0 dc 0 ac 1
rsb sb inb 50 dtemp=-68.15
r1b inb mb {50/3}
r2b mb 0 {200/3}
r3b mb outb {50/3}
rlb outb 0 50 noisy=0

* source resistor given temp=16.85
* ngspice 45 evaluates this noise at 317 K (tnom plus 16.85), not at 290 K,
* so a source held at 290 K must be set with dtemp.
vt st 0 dc 0 ac 1
rst st int 50 temp=16.85
r1t int mt {50/3}
r2t mt 0 {200/3}
r3t mt outt {50/3}
rlt outt 0 50 noisy=0

.temp 85

.control
set num_threads=1
let kb = 1.38064852e-23
let rsource = 50
let thot = 358.15
let tref = 290

* attenuator loss
ac lin 1 28g 28g
let loss = 1/mag(2*v(outa))^2
let loss_db = 10*log10(loss)
let nf_c_db = 10*log10(1 + (loss - 1)*thot/tref)

* (a)
noise v(outa) va lin 1 28g 28g 1
let nf_a_db = 10*log10(onoise_spectrum^2/onoise_rsa^2)
let nf_a_check_db = 10*log10(inoise_spectrum^2/(4*kb*thot*rsource))

* (b)
noise v(outb) vb lin 1 28g 28g 1
let nf_b_db = 10*log10(onoise_spectrum^2/onoise_rsb^2)
let nf_b_check_db = 10*log10(inoise_spectrum^2/(4*kb*tref*rsource))
let tn_b = thot*(onoise_rsb/noise1.onoise_rsa)^2

* temp=16.85
noise v(outt) vt lin 1 28g 28g 1
let nf_t_db = 10*log10(onoise_spectrum^2/onoise_rst^2)
let tn_t = thot*(onoise_rst/noise1.onoise_rsa)^2

print ac1.loss_db
print noise1.nf_a_db noise1.nf_a_check_db
print noise2.nf_b_db noise2.nf_b_check_db noise2.tn_b
print ac1.nf_c_db
print noise3.nf_t_db noise3.tn_t
.endc

.end
