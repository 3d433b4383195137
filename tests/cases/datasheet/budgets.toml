[basis]
ripple = "the LDO's rejection of VMID's steps"
