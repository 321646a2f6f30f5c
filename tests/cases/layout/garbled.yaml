kit: ihp-sg13g2
site: {name: CoreSite, width: 0.48, height: [3.78
