VERSION 5.8 ;
DESIGN gl_case ;
COMPONENTS 9 ;
    - u_icg sg13g2_lgcp_1 + PLACED ( 0 0 ) N ;
    - st\[0\]$_tie sg13g2_tiehi + PLACED ( 0 0 ) N ;
    - st\[0\]$_DFF_PN0_ sg13g2_dfrbpq_1 + PLACED ( 0 0 ) N ;
    - _1_ sg13g2_inv_1 + PLACED ( 0 0 ) N ;
    - out0 sg13g2_buf_1 + PLACED ( 0 0 ) N ;
    - _2_ sg13g2_nand2b_1 + PLACED ( 0 0 ) N ;
    - FILLER_0 sg13g2_fill_2 + PLACED ( 0 0 ) N ;
    - FILLER_1 sg13g2_fill_1 + PLACED ( 0 0 ) N ;
    - DECAP_0 sg13g2_decap_4 + PLACED ( 0 0 ) N ;
END COMPONENTS
END DESIGN
