* Behavioural feedback divider
* Divides by the d_fdiv model ophid_beh_fdiv, which the loop bench writes with
* the run's N. The sync input holds the divider by gating its clock, so the
* first fb edge comes N cycles after sync falls.
.subckt fbdiv clk n0 n1 n2 n3 n4 sync fb vdd vss
aclk [clk] [clk_d] ophid_beh_adc
async [sync] [sync_d] ophid_beh_adc
ainv sync_d run_d ophid_beh_inv
aand [clk_d run_d] clk_gated ophid_beh_and
adiv clk_gated fb_d ophid_beh_fdiv
aout [fb_d] [fb] ophid_beh_dac
.ends fbdiv
