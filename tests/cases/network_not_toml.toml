[shared
cb_f = 1.4e-10
