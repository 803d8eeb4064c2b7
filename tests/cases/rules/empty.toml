# A rule table without sections
