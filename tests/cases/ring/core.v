// test netlist of block/ring.py: the block's ring, one tap buffer and one glue cell, written as OpenROAD writes escaped names
module adpll_core (en,
    ring_tap,
    trim);
 input en;
 output ring_tap;
 input [6:0] trim;

 wire \ring[0] ;
 wire \ring[1] ;
 wire \ring[2] ;
 wire \ring[3] ;
 wire \ring[4] ;
 wire \ring[5] ;
 wire \ring[6] ;
 wire \ring[7] ;
 wire ring_out;
 wire net1;

 sg13g2_buf_1 input1 (.A(en),
    .X(net1));
 gs_nand2rst_1 ring_enable (.A(ring_out),
    .RESET_B(net1),
    .Y(\ring[0] ));
 gs_dcotrim_1 ring_stage0 (.A(\ring[0] ),
    .TRIM(trim[0]),
    .Y(\ring[1] ));
 gs_dcotrim_1 ring_stage1 (.A(\ring[1] ),
    .TRIM(trim[1]),
    .Y(\ring[2] ));
 gs_dcotrim_1 ring_stage2 (.A(\ring[2] ),
    .TRIM(trim[2]),
    .Y(\ring[3] ));
 gs_dcotrim_1 ring_stage3 (.A(\ring[3] ),
    .TRIM(trim[3]),
    .Y(\ring[4] ));
 gs_dcotrim_1 ring_stage4 (.A(\ring[4] ),
    .TRIM(trim[4]),
    .Y(\ring[5] ));
 gs_dcotrim_1 ring_stage5 (.A(\ring[5] ),
    .TRIM(trim[5]),
    .Y(\ring[6] ));
 gs_dcotrim_1 ring_stage6 (.A(\ring[6] ),
    .TRIM(trim[6]),
    .Y(\ring[7] ));
 gs_invhs_1 ring_close (.A(\ring[7] ),
    .Y(ring_out));
 sg13g2_buf_1 tap_buffer (.A(ring_out),
    .X(ring_tap));
endmodule
