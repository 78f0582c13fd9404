cost of one power transient on cascode_main

.lib cornerHBT.lib hbt_typ
.lib cornerRES.lib res_typ
.include cascode_main.spice

.param f0 = 28e9
.param periods = 100
.param pin_dbm = 0
* about 0.3 mA an emitter at 27 C, class AB
.param vbias = 0.84
.param vcb = 1.7
.param vcc = 2.5
.param rload = 50
.csparam f0 = 'f0'
.csparam periods = 'periods'
.csparam rload = 'rload'

* tank at the load
* cout is the collector capacitance of one side from an .ac at the quiescent
* point, and the tank capacitor is reduced by it.
.param cout = 23.7f
.param ltank = 100p
.param lchoke = 10n
.param lsum = 'ltank*lchoke/(ltank+lchoke)'
.param ctank = '1/(pow(2*3.14159265*f0, 2)*lsum) - cout'

* open-circuit amplitude per side for the available power into 100 ohm differential
.param amp = '0.5*sqrt(8*2*rload*pow(10, pin_dbm/10)*1e-3)'

XDUT in_p in_n out_p out_n vcb 0 cascode_main

* drive
VSP src_p 0 dc 0 sin(0 'amp' 'f0' 0 0 0)
VSN src_n 0 dc 0 sin(0 '-amp' 'f0' 0 0 0)
RSP src_p drv_p 'rload'
RSN src_n drv_n 'rload'
CINP drv_p in_p 100p
CINN drv_n in_n 100p

* base bias tees
VBIAS bias 0 'vbias'
LBP bias in_p 10n
LBN bias in_n 10n

* common-base bases
VCB vcb 0 'vcb'

* collector feeds
VCC vcc 0 'vcc'
LCP vcc out_p 'lchoke'
LCN vcc out_n 'lchoke'

* loads
COUTP out_p load_p 100p
COUTN out_n load_n 100p
RLP load_p 0 'rload'
RLN load_n 0 'rload'
LTP load_p 0 'ltank'
LTN load_n 0 'ltank'
CTP load_p 0 'ctank'
CTN load_n 0 'ctank'

.control
set num_threads=1
save time v(load_p) v(load_n) i(VCC) i(VBIAS) i(VCB)
let step = 1/f0/40
let stop = periods/f0
tran $&step $&stop 0 $&step
rusage all

let points = length(time)
let simulated = time[points-1]*f0
echo "periods = $&simulated"
echo "periods_planned = $&periods"
echo "points = $&points"

* sanity figure only: fundamental into the differential load over the last 20 periods
linearize v(load_p) v(load_n)
let vd = v(load_p) - v(load_n)
let first = length(vd) - 1 - 20*40
let last = length(vd) - 2
let window = vd[first,last]
let phase = 2*pi*f0*time[first,last]
let a = 2*mean(window*cos(phase))
let b = 2*mean(window*sin(phase))
let pout = 10*log10((a*a + b*b)/(2*2*rload)/1e-3)
echo "pout_dbm = $&pout"
.endc

.end
