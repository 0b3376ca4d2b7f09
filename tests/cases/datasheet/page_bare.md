# Page

No markers here.
