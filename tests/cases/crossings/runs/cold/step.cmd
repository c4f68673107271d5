signoff sim crossings.toml step --corner cold --samples 0
