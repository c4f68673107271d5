signoff sim crossings.toml loop --corner hot --samples 0
