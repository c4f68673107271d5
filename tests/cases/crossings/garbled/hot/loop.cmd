signoff sim x
