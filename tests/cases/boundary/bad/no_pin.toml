title = "no pins"
