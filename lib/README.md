Committed Liberty, nelvet__<corner>.lib, copied from build/lib by `make views` once the characteriser writes it.
