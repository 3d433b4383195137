ripple = "1 ns clock edge"
