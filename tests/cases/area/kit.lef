MACRO sg13g2_inv_1
  CLASS CORE ;
  SIZE 1.44 BY 3.78 ;
END sg13g2_inv_1

MACRO sg13g2_fill_1
  CLASS CORE ;
  SIZE 0.48 BY 3.78 ;
END sg13g2_fill_1
