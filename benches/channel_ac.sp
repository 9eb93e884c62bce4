channel insertion loss and crosstalk

* VICTIM DRIVEN
vvictim vsrc 0 dc 0 ac 1
rvictim vsrc v_d_in 50
xvictim v_a_in v_d_in v_b_in v_cp_in v_cn_in v_a_out v_d_out v_b_out v_cp_out v_cn_out 0 channel
rv_d_out v_d_out 0 50
rv_a_in v_a_in 0 50
rv_a_out v_a_out 0 50
rv_b_in v_b_in 0 50
rv_b_out v_b_out 0 50
rv_cp_in v_cp_in 0 50
rv_cp_out v_cp_out 0 50
rv_cn_in v_cn_in 0 50
rv_cn_out v_cn_out 0 50

* NEIGHBOUR A DRIVEN
vaggressor asrc 0 dc 0 ac 1
raggressor asrc x_a_in 50
xaggressor x_a_in x_d_in x_b_in x_cp_in x_cn_in x_a_out x_d_out x_b_out x_cp_out x_cn_out 0 channel
rx_a_out x_a_out 0 50
rx_d_in x_d_in 0 50
rx_d_out x_d_out 0 50
rx_b_in x_b_in 0 50
rx_b_out x_b_out 0 50
rx_cp_in x_cp_in 0 50
rx_cp_out x_cp_out 0 50
rx_cn_in x_cn_in 0 50
rx_cn_out x_cn_out 0 50

* CAPACITANCE SPLIT
* Both ends of d sit on one source, so no current runs along it and the
* current into the grounded ends of a and b is its mutual capacitance alone.
vsplit c_d 0 dc 0 ac 1
xsplit c_a_in c_d c_b_in 0 0 c_a_out c_d c_b_out 0 0 0 channel
vsense_a_in c_a_in 0 0
vsense_a_out c_a_out 0 0
vsense_b_in c_b_in 0 0
vsense_b_out c_b_out 0 0

.ac lin 4000 25meg 100g

.control
set wr_singlescale
set wr_vecnames
run

let s21 = 2*v(v_d_out)
let loss_db = -db(s21)
let next_db = db(2*v(x_d_in))
let fext_db = db(2*v(x_d_out))
meas ac loss_500mhz_db find loss_db at=500meg
meas ac loss_1ghz_db find loss_db at=1g
meas ac loss_2ghz_db find loss_db at=2g
meas ac next_1ghz_db find next_db at=1g
meas ac fext_1ghz_db find fext_db at=1g

let i_mutual = imag(i(vsense_a_in) + i(vsense_a_out))
let i_ground = imag(-i(vsplit)) - i_mutual - imag(i(vsense_b_in) + i(vsense_b_out))
let ratio = i_mutual/i_ground
meas ac mutual_ratio find ratio at=1g

print loss_500mhz_db loss_1ghz_db loss_2ghz_db next_1ghz_db fext_1ghz_db mutual_ratio
wrdata channel_ac.txt s21
.endc

.end
