LETRA design notes
==================

.. toctree::
   :maxdepth: 1

   primitives
   pair
   mirror
   pnp
   mim
   res_ladder
   ldo
   ldo_sizing
   ldo_benches
   sram
   design_review
   mos_bench
