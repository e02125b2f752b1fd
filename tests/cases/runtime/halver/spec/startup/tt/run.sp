* startup
