* .ends with no .subckt open
.ends
