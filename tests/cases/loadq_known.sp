* loadq_known.sp    known-answer load for the Q measurement

* ==========================================================================
* Two sides, each R_D into a series R and L
* ==========================================================================

* The inductor's Q is 2 pi f L / R at ai. The output node's capacitance
* takes a share of the test current, as the pair's drains and the sensing
* resistors do in loadq, so v(ai) over the test current has the wrong phase.
Itestp   0     outp   dc 0 ac 1
Cout_p   outp  0      100f
Rd_p     outp  aip    671
Rl_p     aip   lp     40
Ll_p     lp    0      23n

Itestn   0     outn   dc 0 ac 0
Cout_n   outn  0      100f
Rd_n     outn  ain    671
Rl_n     ain   ln     40
Ll_n     ln    0      23n

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
unset appendwrite

* Every step has its own loss, 25 to 55 ohm on outp and 50 to 30 ohm on
* outn, so that Q is unequal across the sweep
foreach input_mv -100 -75 -50 -25 0 25 50 75 100
  let loss_p = 40 + 0.15 * $input_mv
  let loss_n = 40 - 0.1 * $input_mv
  alter rl_p = $&loss_p
  alter rl_n = $&loss_n

  foreach side 1 -1
    if $side gt 0
      alter @itestp[acmag] = 1
      alter @itestn[acmag] = 0
      ac lin 1 900e6 900e6
      let out = v(outp)
      let ai = v(aip)
    else
      alter @itestp[acmag] = 0
      alter @itestn[acmag] = 1
      ac lin 1 900e6 900e6
      let out = v(outn)
      let ai = v(ain)
    end
    let input_mv = $input_mv
    let side = $side
    let output_mv = 3 * $input_mv
    let cm_error_mv = 0
    let re_out = real(out)
    let im_out = imag(out)
    let re_ai = real(ai)
    let im_ai = imag(ai)
    wrdata loadq.txt input_mv side output_mv cm_error_mv re_out im_out re_ai im_ai
    set appendwrite
    unset wr_vecnames
  end
end
.endc
.end
