frond-keeper
============

frond-keeper generates wide fan-in domino OR cells and dynamic read-multiplexer cells for
SKY130, double height in the rows of sky130_fd_sc_hd, with the views that a digital flow
needs.

.. toctree::
   :maxdepth: 1

   template
   circuits
   characterisation
   block
   design_review
   build
