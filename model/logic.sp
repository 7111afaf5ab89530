* tusring model: the control logic tusring_ctrl (rtl/) through d_cosim and Icarus, behind the
* wrapper model/tusring_cosim.sv (one input and one output vector, bits MSB first). A run
* deck .includes it after model/tusring_model.sp; bench/model.py compiles the logic into
* tusring_ctrl.vvp in the run's folder (iverilog -g2012) and drives rst_n and the register
* port (addr, wdata, we) from a d_source file. Its digital outputs are the model's controls;
* lock, flag and act are also brought out as 0/1 V for the record.
alogic [clk_l rst_n divclk act cmp addr2 addr1 addr0 wd7 wd6 wd5 wd4 wd3 wd2 wd1 wd0 we]
+ [rd7 rd6 rd5 rd4 rd3 rd2 rd1 rd0 band3 band2 band1 band0 bandh nsel1 nsel0 gm2 gm1 gm0
+  en_ring en_ss en_fll preset act_clr lock flag] logicm
.model logicm d_cosim simulation="ivlng" sim_args=["tusring_ctrl.vvp"] delay={tdig}
arec [lock flag act] [locka flaga acta] dacm
