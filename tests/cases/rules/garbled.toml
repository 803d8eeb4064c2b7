[site
name = "ursa_sc"
width = 0.48
