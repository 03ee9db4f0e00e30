LETRA design notes
==================

.. toctree::
   :maxdepth: 1

   primitives
   ldo
   sram
   design_review
   mos_bench
