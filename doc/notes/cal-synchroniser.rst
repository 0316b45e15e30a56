Calibration search and the cmp synchroniser
===========================================

What was seen
-------------

A copy of ``hoimux_cal`` with one rising-edge flop on ``cmp`` ahead of the
code register, so that ``cmp`` passed two flops before it moved the code,
was replayed in ``tb_hoimux_cal`` (Icarus). Every decision then judged the
code of the cycle before, and 54 of the 326 checks failed on the final code
(for example 18 for a null at 31.5, and 47 for a null at 32.5).

Cause
-----

The comparator fires on the falling edge of ``cal_clk``, so a code applied
on one rising edge is judged half a cycle later and must be used on the
next rising edge. Any flop between ``cmp`` and the code register adds a
whole cycle to this loop. Seven decisions at two cycles each would not fit
the 10-cycle budget.

Fix
---

Attempt 1 takes ``cmp`` straight into the code register. The StrongARM and
its latch, clocked on the falling edge, are the first stage of the
synchroniser and the code register is the second, which gives a decision
about 0.8 ns to resolve. The two synchroniser cycles of the budget are kept
as a two-flop synchroniser on the release of ``rst_n``, which is
asynchronous to ``cal_clk``.

The search steps are 16, 8, 4, 2, 2 and 1 codes, up or down, then a last
decision that adds 1 or 0. The repeated step of 2 recovers one wrong
decision within two codes of the null at the second, third or fourth
decision. The code is final on the ninth rising edge after the release and
``done`` rises on the tenth (16.0 ns at 625 MHz).
