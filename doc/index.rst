LETRA design notes
==================

.. toctree::
   :maxdepth: 1

   ldo
   sram
   design_review
   mos_bench
