* expect 1 no .subckt in the file
