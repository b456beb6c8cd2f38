# row cells of the library, read by the project's Makefile and by geslice.mk
GESLICE_CELLS := gs_invhs_1 gs_invls_1 gs_nand2rst_1 gs_dcotrim_1
