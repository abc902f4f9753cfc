rdx12t reference manual
=======================

rdx12t is a standard-cell library for IHP SG13G2 on a 12-track template, with
dual-edge triggered registers, built to be tiled into an 8-bit accumulator
macro. Every cell is drawn by the project's Python generators and checked by
``signoff run signoff/rdx12t.toml``.

.. toctree::
   :maxdepth: 1

   template
   cells
   detff
   characterisation
   block
   design_review
   plan
