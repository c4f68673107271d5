signoff sim crossings.toml dc --corner hot --samples 0
