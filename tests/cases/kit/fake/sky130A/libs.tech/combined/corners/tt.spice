* Placeholder model file
