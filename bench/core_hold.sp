Parasitics of the drawn hold capacitors

* Each copy of the array measures one node. The node and the far plates of its own MIMs are
* driven by equal 1 V AC sources, so the MIMs carry no current and the drive current is that
* of the parasitic capacitance to every other net. The other plates sit at 0.35 V.
.param rdrive=100 rhold=10k

Vbias bias 0 {0.35}

* Node m of the HG pair: hr_bot and hs_bot joined, their top plates driven alike
Vhm_m hm_m_drv 0 DC 0.35 AC 1
Vhm_t hm_t_drv 0 DC 0.35 AC 1
Rhm1 hm_m_drv hm_m {rdrive}
Rhm2 hm_t_drv hm_hr_top {rdrive}
Rhm3 hm_t_drv hm_hs_top {rdrive}
Rhm4 hm_lr_top bias {rhold}
Rhm5 hm_lr_bot bias {rhold}
Rhm6 hm_ls_top bias {rhold}
Rhm7 hm_ls_bot bias {rhold}
Xhm hm_lr_top hm_lr_bot hm_hr_top hm_m hm_hs_top hm_m hm_ls_top hm_ls_bot 0 dg_sh_caps

* Node m of the LG pair: lr_bot and ls_bot joined
Vlm_m lm_m_drv 0 DC 0.35 AC 1
Vlm_t lm_t_drv 0 DC 0.35 AC 1
Rlm1 lm_m_drv lm_m {rdrive}
Rlm2 lm_t_drv lm_lr_top {rdrive}
Rlm3 lm_t_drv lm_ls_top {rdrive}
Rlm4 lm_hr_top bias {rhold}
Rlm5 lm_hr_bot bias {rhold}
Rlm6 lm_hs_top bias {rhold}
Rlm7 lm_hs_bot bias {rhold}
Xlm lm_lr_top lm_m lm_hr_top lm_hr_bot lm_hs_top lm_hs_bot lm_ls_top lm_m 0 dg_sh_caps

* One top plate at a time, with node m of its pair driven alike
Vhr_t hr_t_drv 0 DC 0.35 AC 1
Vhr_m hr_m_drv 0 DC 0.35 AC 1
Rhr1 hr_t_drv hr_hr_top {rdrive}
Rhr2 hr_m_drv hr_m {rdrive}
Rhr3 hr_hs_top bias {rhold}
Rhr4 hr_lr_top bias {rhold}
Rhr5 hr_lr_bot bias {rhold}
Rhr6 hr_ls_top bias {rhold}
Rhr7 hr_ls_bot bias {rhold}
Xhr hr_lr_top hr_lr_bot hr_hr_top hr_m hr_hs_top hr_m hr_ls_top hr_ls_bot 0 dg_sh_caps

Vhs_t hs_t_drv 0 DC 0.35 AC 1
Vhs_m hs_m_drv 0 DC 0.35 AC 1
Rhs1 hs_t_drv hs_hs_top {rdrive}
Rhs2 hs_m_drv hs_m {rdrive}
Rhs3 hs_hr_top bias {rhold}
Rhs4 hs_lr_top bias {rhold}
Rhs5 hs_lr_bot bias {rhold}
Rhs6 hs_ls_top bias {rhold}
Rhs7 hs_ls_bot bias {rhold}
Xhs hs_lr_top hs_lr_bot hs_hr_top hs_m hs_hs_top hs_m hs_ls_top hs_ls_bot 0 dg_sh_caps

Vlr_t lr_t_drv 0 DC 0.35 AC 1
Vlr_m lr_m_drv 0 DC 0.35 AC 1
Rlr1 lr_t_drv lr_lr_top {rdrive}
Rlr2 lr_m_drv lr_m {rdrive}
Rlr3 lr_ls_top bias {rhold}
Rlr4 lr_hr_top bias {rhold}
Rlr5 lr_hr_bot bias {rhold}
Rlr6 lr_hs_top bias {rhold}
Rlr7 lr_hs_bot bias {rhold}
Xlr lr_lr_top lr_m lr_hr_top lr_hr_bot lr_hs_top lr_hs_bot lr_ls_top lr_m 0 dg_sh_caps

Vls_t ls_t_drv 0 DC 0.35 AC 1
Vls_m ls_m_drv 0 DC 0.35 AC 1
Rls1 ls_t_drv ls_ls_top {rdrive}
Rls2 ls_m_drv ls_m {rdrive}
Rls3 ls_lr_top bias {rhold}
Rls4 ls_hr_top bias {rhold}
Rls5 ls_hr_bot bias {rhold}
Rls6 ls_hs_top bias {rhold}
Rls7 ls_hs_bot bias {rhold}
Xls ls_lr_top ls_m ls_hr_top ls_hr_bot ls_hs_top ls_hs_bot ls_ls_top ls_m 0 dg_sh_caps

.control
save i(vhm_m) i(vlm_m) i(vhr_t) i(vhs_t) i(vlr_t) i(vls_t)
ac lin 1 1meg 1meg

* Take each capacitance from the current of its drive
let scale = -1e15/(2*pi*1e6)
let hg_m = scale*imag(i(vhm_m))
let lg_m = scale*imag(i(vlm_m))
let hr_top = scale*imag(i(vhr_t))
let hs_top = scale*imag(i(vhs_t))
let lr_top = scale*imag(i(vlr_t))
let ls_top = scale*imag(i(vls_t))
echo "hg_m_ff = $&hg_m"
echo "lg_m_ff = $&lg_m"
echo "hr_top_ff = $&hr_top"
echo "hs_top_ff = $&hs_top"
echo "lr_top_ff = $&lr_top"
echo "ls_top_ff = $&ls_top"
.endc
.end
