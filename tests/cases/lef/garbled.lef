# A made-up LEF whose second macro has a broken SIZE on line 8.
VERSION 5.7 ;
MACRO toy_inv_1
  SIZE 1.5 BY 3.0 ;
END toy_inv_1

MACRO toy_nand2_2
  SIZE 2.5 3.0 ;
END toy_nand2_2
