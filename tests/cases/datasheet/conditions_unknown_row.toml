[conditions]
ripple = "1 ns clock edge"
no_such_row = "1 ns clock edge"
