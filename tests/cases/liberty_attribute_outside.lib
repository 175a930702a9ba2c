time_unit : "1ns" ;
library (nelvet__test_outside) {
  delay_model : table_lookup ;
}
