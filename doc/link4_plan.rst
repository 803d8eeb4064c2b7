link4 specification plan
========================

link4 carries four bits over shielded segments and ends in a sync2_1 on each bit, clocked by the
receive clock at twice the data rate. Its specification is not locked yet. This note holds the
figures that are fixed for it so far.

Stated rates
------------

The synchroniser sets the guaranteed data rate at the slow corner. The stated rates come from
MTBF = exp(T/tau) / (Tw fclk fdata) set to ten years, with fclk = 2 fdata and T one clock period
for sync2_1 (two for a third stage), at ss, -40 C. This takes the whole clock period as
resolution time and one side of the window. The first flop's clock-to-Q and the second flop's
setup come out of that period, so at these rates the MTBF is far shorter than ten years, and
they are not rates for reliable operation.

.. list-table::
   :header-rows: 1

   * - supply
     - sync2_1
     - with a third stage
   * - 0.5 V
     - 6.32 kb/s
     - 11.9 kb/s
   * - 0.35 V
     - 0.415 kb/s
     - 0.782 kb/s

They come from tau and Tw of the drawn syncff_1 in bench syncff_tau (``signoff run
signoff/ursa_sc.toml`` in the clean-clone CI run at 1674bc2; datasheet, "syncff_1 and
sync2_1"). link4_prbs runs the link at these rates, and its MTBF row judges them.
