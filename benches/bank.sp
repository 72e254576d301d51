Wicorr bank compliance bench
* ----------------------------------------------------------------------------
* bank.sp  Bank outputs swept from 0.45 V to 1.5 V
* ----------------------------------------------------------------------------

.include circuits/wicorr_bank.spice

* ---- core currents ---------------------------------------------------------
* Each leg of the core is a cascoded PMOS source, about 300 Mohm at 125 C.
* The pin current is read through vmref because rsrc takes a few nA itself.
* iref_ua is given by the row's at list.
.param icas_ua  = {iref_ua / 4}
.param rsrc     = 300meg

iref   0       srcref  {iref_ua * 1u}
rref   srcref  0       {rsrc}
vmref  srcref  iref    0
icas   0       srccas  {icas_ua * 1u}
rcas   srccas  0       {rsrc}

xbank  0 iref srccas o1 o2 o3 o4  wicorr_bank

* ---- outputs ---------------------------------------------------------------
vo1    h1 0  0.9
vo2    h2 0  0.9
vo3    h3 0  0.9
vo4    h4 0  0.9
ro1    h1 o1 100
ro2    h2 o2 100
ro3    h3 o3 100
ro4    h4 o4 100

.control
set num_threads=1

* ---- values at 0.9 V -------------------------------------------------------
* held as variables because vectors stay in the op plot
op
let now1 = -i(vo1)
let now2 = -i(vo2)
let now3 = -i(vo3)
let now4 = -i(vo4)
set ref1 = $&now1
set ref2 = $&now2
set ref3 = $&now3
set ref4 = $&now4
foreach k 1 2 3 4
  let ratio = 100 * (-i(vo$k) / i(vmref) - 1)
  echo "ratio_pct = $&ratio"
end
let node_ref = v(iref)
let node_cas = v(srccas)
echo "iref_v = $&node_ref"
echo "icas_v = $&node_cas"

* ---- each output swept alone -----------------------------------------------
dc vo1 0.45 1.5 0.01
let dev = vecmax(abs(-i(vo1) / $ref1 - 1)) * 100
echo "dev_pct = $&dev"
dc vo2 0.45 1.5 0.01
let dev = vecmax(abs(-i(vo2) / $ref2 - 1)) * 100
echo "dev_pct = $&dev"
dc vo3 0.45 1.5 0.01
let dev = vecmax(abs(-i(vo3) / $ref3 - 1)) * 100
echo "dev_pct = $&dev"
dc vo4 0.45 1.5 0.01
let dev = vecmax(abs(-i(vo4) / $ref4 - 1)) * 100
echo "dev_pct = $&dev"

* ---- headroom of output 1 --------------------------------------------------
* knee_v is the source voltage where output 1 has fallen 0.5% below its value at 0.9 V
dc vo1 0.1 0.9 0.002
let fraction = -i(vo1) / $ref1
meas dc knee_v when fraction=0.995 rise=1
alter vo1 dc=0.45
op
let bottom = v(xbank.n1)
echo "bottom_vds_v = $&bottom"
.endc

.end
