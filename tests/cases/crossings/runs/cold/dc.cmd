signoff sim crossings.toml dc --corner cold --samples 0
