* set by the deck: tap_period (s, clock period), tap_lead (clock periods before the first sdi bit, at least 14),
* tap_start (s, first sdi bit), tap_word (0 to 127, {sel[1:0], trim[4:0]}, trim in two's complement),
* and a second word, tap_word2 from tap_start2, which must be at least 14 periods after tap_start

* compiled register, written by the build next to the .vvp
.include ../build/tap/hemcurve_tap_model.inc

.param tap_edge = 2n

* a word outside 0 to 127, or not an integer, turns the bits into nan, which stops the deck at the sdi source.
.param tap_word_checked = {(tap_word >= 0 && tap_word <= 127 && tap_word == floor(tap_word)) ? tap_word : 1 / 0}

* word bits in shift order, sel[1] first
.param tap_bit6 = {floor(tap_word_checked / 64) - 2 * floor(tap_word_checked / 128)}
.param tap_bit5 = {floor(tap_word_checked / 32) - 2 * floor(tap_word_checked / 64)}
.param tap_bit4 = {floor(tap_word_checked / 16) - 2 * floor(tap_word_checked / 32)}
.param tap_bit3 = {floor(tap_word_checked / 8) - 2 * floor(tap_word_checked / 16)}
.param tap_bit2 = {floor(tap_word_checked / 4) - 2 * floor(tap_word_checked / 8)}
.param tap_bit1 = {floor(tap_word_checked / 2) - 2 * floor(tap_word_checked / 4)}
.param tap_bit0 = {tap_word_checked - 2 * floor(tap_word_checked / 2)}

* the second word's bits
.param tap_word2_checked = {(tap_word2 >= 0 && tap_word2 <= 127 && tap_word2 == floor(tap_word2) && tap_start2 >= tap_start + 14 * tap_period) ? tap_word2 : 1 / 0}
.param tap2_bit6 = {floor(tap_word2_checked / 64) - 2 * floor(tap_word2_checked / 128)}
.param tap2_bit5 = {floor(tap_word2_checked / 32) - 2 * floor(tap_word2_checked / 64)}
.param tap2_bit4 = {floor(tap_word2_checked / 16) - 2 * floor(tap_word2_checked / 32)}
.param tap2_bit3 = {floor(tap_word2_checked / 8) - 2 * floor(tap_word2_checked / 16)}
.param tap2_bit2 = {floor(tap_word2_checked / 4) - 2 * floor(tap_word2_checked / 8)}
.param tap2_bit1 = {floor(tap_word2_checked / 2) - 2 * floor(tap_word2_checked / 4)}
.param tap2_bit0 = {tap_word2_checked - 2 * floor(tap_word2_checked / 2)}

* stimulus shapes, 0 to 1
* icarus misses a reset that is already low at time zero, so the clock clocks the reset in. It runs in two bursts, from tap_lead
* periods before the first word to 12 after it and from 2 periods before the second to 12 after it, and the rest of the run takes
* long time steps. rst_n rises two periods before the first bit, so vdd_logic must be up at least three periods before it.
.param tap_lead_checked = {(tap_lead >= 14 && tap_lead == floor(tap_lead) && tap_start >= (tap_lead - 0.5) * tap_period) ? tap_lead : 1 / 0}
vtap_clk_first tap_clk_first 0 pulse(0 1 {tap_start + tap_period / 2 - tap_period * tap_lead_checked}
+ {tap_edge} {tap_edge} {tap_period / 2 - tap_edge} {tap_period} {tap_lead_checked + 12})
vtap_clk_shape tap_clk_shape tap_clk_first pulse(0 1 {tap_start2 + tap_period / 2 - tap_period * 2}
+ {tap_edge} {tap_edge} {tap_period / 2 - tap_edge} {tap_period} 14)
vtap_rst_shape tap_rst_shape 0 pwl(0 0 {tap_start - 2 * tap_period} 0 {tap_start - 2 * tap_period + tap_edge} 1)
vtap_sdi_shape tap_sdi_shape 0 pwl(0 0
+ {tap_start} 0 {tap_start + tap_edge} {tap_bit6}
+ {tap_start + 1 * tap_period} {tap_bit6} {tap_start + 1 * tap_period + tap_edge} {tap_bit5}
+ {tap_start + 2 * tap_period} {tap_bit5} {tap_start + 2 * tap_period + tap_edge} {tap_bit4}
+ {tap_start + 3 * tap_period} {tap_bit4} {tap_start + 3 * tap_period + tap_edge} {tap_bit3}
+ {tap_start + 4 * tap_period} {tap_bit3} {tap_start + 4 * tap_period + tap_edge} {tap_bit2}
+ {tap_start + 5 * tap_period} {tap_bit2} {tap_start + 5 * tap_period + tap_edge} {tap_bit1}
+ {tap_start + 6 * tap_period} {tap_bit1} {tap_start + 6 * tap_period + tap_edge} {tap_bit0}
+ {tap_start + 7 * tap_period} {tap_bit0} {tap_start + 7 * tap_period + tap_edge} 0
+ {tap_start2} 0 {tap_start2 + tap_edge} {tap2_bit6}
+ {tap_start2 + 1 * tap_period} {tap2_bit6} {tap_start2 + 1 * tap_period + tap_edge} {tap2_bit5}
+ {tap_start2 + 2 * tap_period} {tap2_bit5} {tap_start2 + 2 * tap_period + tap_edge} {tap2_bit4}
+ {tap_start2 + 3 * tap_period} {tap2_bit4} {tap_start2 + 3 * tap_period + tap_edge} {tap2_bit3}
+ {tap_start2 + 4 * tap_period} {tap2_bit3} {tap_start2 + 4 * tap_period + tap_edge} {tap2_bit2}
+ {tap_start2 + 5 * tap_period} {tap2_bit2} {tap_start2 + 5 * tap_period + tap_edge} {tap2_bit1}
+ {tap_start2 + 6 * tap_period} {tap2_bit1} {tap_start2 + 6 * tap_period + tap_edge} {tap2_bit0}
+ {tap_start2 + 7 * tap_period} {tap2_bit0} {tap_start2 + 7 * tap_period + tap_edge} 0)
vtap_load_shape tap_load_shape 0 pwl(0 0 {tap_start + 7 * tap_period} 0 {tap_start + 7 * tap_period + tap_edge} 1
+ {tap_start + 8 * tap_period} 1 {tap_start + 8 * tap_period + tap_edge} 0
+ {tap_start2 + 7 * tap_period} 0 {tap_start2 + 7 * tap_period + tap_edge} 1
+ {tap_start2 + 8 * tap_period} 1 {tap_start2 + 8 * tap_period + tap_edge} 0)

* pins at vdd_logic level
btap_clk tap_clk 0 v = v(vdd_logic) * v(tap_clk_shape)
btap_sdi tap_sdi 0 v = v(vdd_logic) * v(tap_sdi_shape)
btap_load tap_load 0 v = v(vdd_logic) * v(tap_load_shape)
btap_rst_n tap_rst_n_drive 0 v = v(vdd_logic) * v(tap_rst_shape)
rtap_rst_n tap_rst_n_drive tap_rst_n 2k
ctap_rst_n tap_rst_n 0 20f

* register in icarus
* in_low equals in_high, so an edge never passes through x, which icarus would take as an extra clock edge.
.model tap_adc adc_bridge in_low = 0.5 in_high = 0.5
atap_in [tap_clk tap_rst_n tap_sdi tap_load] [tap_clk_d tap_rst_n_d tap_sdi_d tap_load_d] tap_adc
* ivlng takes the module's ports in declaration order, inputs then outputs, and every bus msb first.
atap_dut [tap_clk_d tap_rst_n_d tap_sdi_d tap_load_d]
+ [tap_sdo_d tap_trim4_d tap_trim3_d tap_trim2_d tap_trim1_d tap_trim0_d tap_sel1_d tap_sel0_d] tap_register

* outputs at vdd_logic level, 2k and 20f
.model tap_dac dac_bridge out_low = 0 out_high = 1 out_undef = 0.5 t_rise = 2n t_fall = 2n
atap_out [tap_trim0_d tap_trim1_d tap_trim2_d tap_trim3_d tap_trim4_d tap_sel0_d tap_sel1_d tap_sdo_d]
+ [tap_trim0_shape tap_trim1_shape tap_trim2_shape tap_trim3_shape tap_trim4_shape tap_sel0_shape tap_sel1_shape tap_sdo_shape] tap_dac
btap_trim0 tap_trim0_drive 0 v = v(vdd_logic) * v(tap_trim0_shape)
btap_trim1 tap_trim1_drive 0 v = v(vdd_logic) * v(tap_trim1_shape)
btap_trim2 tap_trim2_drive 0 v = v(vdd_logic) * v(tap_trim2_shape)
btap_trim3 tap_trim3_drive 0 v = v(vdd_logic) * v(tap_trim3_shape)
btap_trim4 tap_trim4_drive 0 v = v(vdd_logic) * v(tap_trim4_shape)
btap_sel0 tap_sel0_drive 0 v = v(vdd_logic) * v(tap_sel0_shape)
btap_sel1 tap_sel1_drive 0 v = v(vdd_logic) * v(tap_sel1_shape)
btap_sdo tap_sdo_drive 0 v = v(vdd_logic) * v(tap_sdo_shape)
rtap_trim0 tap_trim0_drive tap_trim0 2k
rtap_trim1 tap_trim1_drive tap_trim1 2k
rtap_trim2 tap_trim2_drive tap_trim2 2k
rtap_trim3 tap_trim3_drive tap_trim3 2k
rtap_trim4 tap_trim4_drive tap_trim4 2k
rtap_sel0 tap_sel0_drive tap_sel0 2k
rtap_sel1 tap_sel1_drive tap_sel1 2k
rtap_sdo tap_sdo_drive tap_sdo 2k
ctap_trim0 tap_trim0 0 20f
ctap_trim1 tap_trim1 0 20f
ctap_trim2 tap_trim2 0 20f
ctap_trim3 tap_trim3 0 20f
ctap_trim4 tap_trim4 0 20f
ctap_sel0 tap_sel0 0 20f
ctap_sel1 tap_sel1 0 20f
ctap_sdo tap_sdo 0 20f
