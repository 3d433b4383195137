ripple = "a basis outside its table"
