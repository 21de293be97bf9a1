* Model file that points at a folder that does not exist
.include /nonexistent/hopcoil/models_fet.spice
