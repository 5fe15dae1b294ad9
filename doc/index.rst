frond-keeper
============

frond-keeper generates wide fan-in domino OR cells for SKY130, double height in the rows
of sky130_fd_sc_hd, with the views that a digital flow needs. Read-multiplexer cells are
planned to join them.

.. toctree::
   :maxdepth: 1

   template
   circuits
   characterisation
   design_review
   build
