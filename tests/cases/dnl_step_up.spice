* bench: dnl
* expect: dnl_lsb 0.2875 0.002
* expect: inl_lsb 0.1438 0.002
* expect: dnl_lsb_code16 0.2875 0.002
* expect: dnl_lsb_code1 -0.00958 0.0005
* expect: inl_lsb_code15 -0.1438 0.002
* expect: inl_lsb_code16 0.1438 0.002
* expect: inl_lsb_code0 0.0 0.0001
* expect: dac_lsb_ua 6.5140 0.002
* expect: dac_full_ua 221.94 0.05
* expect: dac_zero_ua 20.0 0.01
* code 16 steps 1.3 lsb, so with the end-point lsb of 1.00968 ideal steps the dnl there is
* 1.3/1.00968 - 1 and the inl at codes 15 and 16 is 0.14516/1.00968; the dac's own line
* runs from 20 ua to 20 + 31.3 x 6.4516 ua
.param base_error=0 err_a=0 code_a=2 err_b=0 code_b=20 vout_at=1.2125
.param zero_code=-9 step_size=0.3 step_code=16
.include stand_in/mirror_cells.spice
