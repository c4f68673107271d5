signoff sim crossings.toml step --corner hot --samples 0
