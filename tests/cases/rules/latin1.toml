[site]
name = "ursa_ésc"
