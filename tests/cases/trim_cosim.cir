trim register in d_cosim, without the kit
*---------------------------------------------------------------
* trim_cosim.cir        register read back through d_cosim
*---------------------------------------------------------------
* A reset pulse, then code 5 (101) shifted in MSB first while code 3 reads back on sdo.
* sdo is read 5 ns after each rising edge of sclk, the master's hold time, and must
* still hold its bit.
* lna122_trim.vvp must be compiled into the folder that ngspice runs in.

* tester, 1.2 V
Vrst  rst  0 PWL(0 1.2 10n 1.2 11n 0 40n 0 41n 1.2)
Vsen  sen  0 PWL(0 0 100n 0 101n 1.2 175n 1.2 176n 0)
Vsclk sclk 0 PWL(0 0 110n 0 111n 1.2 120n 1.2 121n 0 130n 0 131n 1.2 140n 1.2 141n 0 150n 0 151n 1.2 160n 1.2 161n 0)
Vsdi  sdi  0 PWL(0 0 100n 0 101n 1.2 120n 1.2 121n 0 140n 0 141n 1.2)

* register and bridges
Ain  [rst sclk sen sdi] [rst_d sclk_d sen_d sdi_d] input_bridge
.model input_bridge adc_bridge in_low=0.48 in_high=0.72
Areg [rst_d sclk_d sen_d sdi_d] [sdo_d trim2_d trim1_d trim0_d] register
.model register d_cosim simulation="ivlng" sim_args=["lna122_trim.vvp"]
Aout [sdo_d trim2_d trim1_d trim0_d] [sdo trim2 trim1 trim0] output_bridge
.model output_bridge dac_bridge out_low=0 out_high=1.2 out_undef=0.6
Rsdo   sdo   0 10k
Rtrim2 trim2 0 10k
Rtrim1 trim1 0 10k
Rtrim0 trim0 0 10k

.control
tran 1n 250n
meas tran t2_reset find v(trim2) at=90n
meas tran t1_reset find v(trim1) at=90n
meas tran t0_reset find v(trim0) at=90n
meas tran t2_frame find v(trim2) at=240n
meas tran t1_frame find v(trim1) at=240n
meas tran t0_frame find v(trim0) at=240n
meas tran sdo_first  find v(sdo) at=115n
meas tran sdo_second find v(sdo) at=135n
meas tran sdo_third  find v(sdo) at=155n
let code_reset = 4*(t2_reset gt 0.6) + 2*(t1_reset gt 0.6) + (t0_reset gt 0.6)
let code_frame = 4*(t2_frame gt 0.6) + 2*(t1_frame gt 0.6) + (t0_frame gt 0.6)
let read_back = 4*(sdo_first gt 0.6) + 2*(sdo_second gt 0.6) + (sdo_third gt 0.6)
echo "code_reset = $&code_reset"
echo "code_frame = $&code_frame"
echo "read_back = $&read_back"
.endc
.end
