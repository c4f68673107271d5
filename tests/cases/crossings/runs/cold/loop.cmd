signoff sim crossings.toml loop --corner cold --samples 0
