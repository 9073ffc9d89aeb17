# pg_bank abstract, written by uwb-pg (crates/uwb-pg)
VERSION 5.8 ; 
MACRO pg_bank
    CLASS BLOCK  ;
    ORIGIN 0 0 ;
    SIZE 46.13 BY 48.41 ;
    PIN x 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER Metal4 ;
                RECT 17.805 7.265 25.265 7.565 ; 
        END 
    END x 
    PIN b0 
        DIRECTION INPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER Metal4 ;
                RECT 19.67 7.865 23.4 8.165 ; 
        END 
    END b0 
    PIN b1 
        DIRECTION INPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER Metal4 ;
                RECT 19.67 8.465 23.4 8.765 ; 
        END 
    END b1 
    PIN vss 
        DIRECTION INOUT ; 
        USE GROUND ; 
        PORT 
            LAYER Metal4 ;
                RECT 17.49 4.865 46.13 5.165 ; 
        END 
    END vss 
    OBS 
        LAYER Metal1 ;
            RECT 18.855 0.05 24.22 0.31 ; 
            RECT 18.855 0.31 19.115 3.805 ; 
            RECT 18.855 3.805 24.22 4.065 ; 
            RECT 19.39 0.98 19.6 1.36 ; 
            RECT 19.415 0.98 19.575 2.535 ; 
            RECT 19.67 0.15 19.83 0.775 ; 
            RECT 19.9 0.98 20.11 1.36 ; 
            RECT 19.925 0.98 20.085 2.535 ; 
            RECT 20.215 3.36 22.855 3.57 ; 
            RECT 20.41 1.57 20.62 1.95 ; 
            RECT 20.435 1.57 20.595 2.535 ; 
            RECT 20.92 0.98 21.13 1.36 ; 
            RECT 20.945 0.98 21.105 2.535 ; 
            RECT 21.235 0.54 21.835 0.75 ; 
            RECT 21.43 2.16 21.64 2.54 ; 
            RECT 21.455 1.575 21.615 2.54 ; 
            RECT 21.94 0.98 22.15 1.36 ; 
            RECT 21.965 0.98 22.125 2.535 ; 
            RECT 22.45 2.75 22.66 3.13 ; 
            RECT 22.475 1.575 22.635 3.13 ; 
            RECT 22.96 0.98 23.17 1.36 ; 
            RECT 22.985 0.98 23.145 2.535 ; 
            RECT 23.24 0.15 23.4 0.775 ; 
            RECT 23.47 0.98 23.68 1.36 ; 
            RECT 23.495 0.98 23.655 2.535 ; 
            RECT 23.96 0.31 24.22 3.805 ; 
        LAYER Metal2 ;
            RECT 18.99 0.08 19.72 0.28 ; 
            RECT 19.205 0.08 19.505 0.28 ; 
            RECT 19.305 0.98 23.765 1.36 ; 
            RECT 19.305 1.57 23.765 1.95 ; 
            RECT 19.305 2.16 23.765 2.54 ; 
            RECT 19.305 2.75 23.765 3.13 ; 
            RECT 20.255 1.57 20.555 1.95 ; 
            RECT 20.855 0.98 21.155 1.36 ; 
            RECT 21.17 0.545 21.9 0.745 ; 
            RECT 21.17 0.545 22.5 0.745 ; 
            RECT 21.17 3.365 21.9 3.565 ; 
            RECT 21.385 3.365 21.685 3.565 ; 
            RECT 22.15 0.545 22.45 0.745 ; 
            RECT 22.755 2.16 23.055 2.54 ; 
            RECT 23.355 2.75 23.655 3.13 ; 
            RECT 41.19 9.61 41.48 10.275 ; 
            RECT 41.19 9.61 42.38 9.81 ; 
            RECT 42.03 9.61 42.33 9.81 ; 
            RECT 42.45 10.565 42.74 11.23 ; 
            RECT 42.45 10.565 43.64 10.765 ; 
            RECT 43.29 10.565 43.59 10.765 ; 
            RECT 43.71 11.52 44 12.185 ; 
            RECT 43.71 11.52 44.9 11.72 ; 
            RECT 44.34 12.475 44.63 13.14 ; 
            RECT 44.34 12.475 45.53 12.675 ; 
            RECT 44.55 11.52 44.85 11.72 ; 
            RECT 45.18 12.475 45.48 12.675 ; 
        LAYER Metal3 ;
            RECT 3.705 15.07 44.63 15.27 ; 
            RECT 3.705 26.825 44.63 27.025 ; 
            RECT 3.705 38.58 44.63 38.78 ; 
            RECT 12.005 26.005 44.63 26.205 ; 
            RECT 12.005 26.415 42.74 26.615 ; 
            RECT 19.205 0.08 19.505 0.28 ; 
            RECT 19.205 0.08 19.505 5.165 ; 
            RECT 19.205 4.865 19.505 5.165 ; 
            RECT 20.255 1.57 20.555 1.95 ; 
            RECT 20.255 1.57 20.555 6.365 ; 
            RECT 20.255 6.065 20.555 6.365 ; 
            RECT 20.305 27.235 41.48 27.435 ; 
            RECT 20.855 0.98 21.155 1.36 ; 
            RECT 20.855 0.98 21.155 7.565 ; 
            RECT 20.855 7.265 21.155 7.565 ; 
            RECT 21.385 3.365 21.685 3.565 ; 
            RECT 21.385 3.365 21.685 8.765 ; 
            RECT 21.385 8.465 21.685 8.765 ; 
            RECT 22.15 0.545 22.45 0.745 ; 
            RECT 22.15 0.545 22.45 8.165 ; 
            RECT 22.15 7.865 22.45 8.165 ; 
            RECT 22.755 2.16 23.055 2.54 ; 
            RECT 22.755 2.16 23.055 5.765 ; 
            RECT 22.755 5.465 23.055 5.765 ; 
            RECT 23.355 2.75 23.655 3.13 ; 
            RECT 23.355 2.75 23.655 6.965 ; 
            RECT 23.355 6.665 23.655 6.965 ; 
            RECT 28.605 25.185 44.63 25.385 ; 
            RECT 28.605 25.595 44 25.795 ; 
            RECT 41.14 9.515 41.53 10.325 ; 
            RECT 42.03 5.465 42.33 5.765 ; 
            RECT 42.03 5.465 42.33 9.81 ; 
            RECT 42.03 9.61 42.33 9.81 ; 
            RECT 42.4 10.47 42.79 11.28 ; 
            RECT 43.29 6.065 43.59 6.365 ; 
            RECT 43.29 6.065 43.59 10.765 ; 
            RECT 43.29 10.565 43.59 10.765 ; 
            RECT 43.66 11.425 44.05 12.235 ; 
            RECT 44.29 12.38 44.68 13.19 ; 
            RECT 44.55 6.665 44.85 6.965 ; 
            RECT 44.55 6.665 44.85 11.72 ; 
            RECT 44.55 11.52 44.85 11.72 ; 
            RECT 45.18 4.865 45.48 5.165 ; 
            RECT 45.18 4.865 45.48 12.675 ; 
            RECT 45.18 12.475 45.48 12.675 ; 
        LAYER Metal4 ;
            RECT 3.75 15.025 3.95 16.345 ; 
            RECT 3.75 26.78 3.95 28.1 ; 
            RECT 3.75 38.535 3.95 39.855 ; 
            RECT 4.57 15.025 4.77 17.04 ; 
            RECT 4.57 26.78 4.77 28.795 ; 
            RECT 4.57 38.535 4.77 40.55 ; 
            RECT 12.05 15.025 12.25 16.345 ; 
            RECT 12.05 26.37 12.25 28.1 ; 
            RECT 12.05 38.535 12.25 39.855 ; 
            RECT 12.87 15.025 13.07 17.04 ; 
            RECT 12.87 26.78 13.07 28.795 ; 
            RECT 12.87 38.535 13.07 40.55 ; 
            RECT 17.805 5.465 42.98 5.765 ; 
            RECT 17.805 6.065 44.24 6.365 ; 
            RECT 17.805 6.665 45.5 6.965 ; 
            RECT 19.205 4.865 19.505 5.165 ; 
            RECT 20.255 6.065 20.555 6.365 ; 
            RECT 20.35 15.025 20.55 16.345 ; 
            RECT 20.35 27.19 20.55 28.1 ; 
            RECT 20.35 38.535 20.55 39.855 ; 
            RECT 20.855 7.265 21.155 7.565 ; 
            RECT 21.17 15.025 21.37 17.04 ; 
            RECT 21.17 26.78 21.37 28.795 ; 
            RECT 21.17 38.535 21.37 40.55 ; 
            RECT 21.385 8.465 21.685 8.765 ; 
            RECT 22.15 7.865 22.45 8.165 ; 
            RECT 22.755 5.465 23.055 5.765 ; 
            RECT 23.355 6.665 23.655 6.965 ; 
            RECT 28.65 15.025 28.85 16.345 ; 
            RECT 28.65 25.55 28.85 28.1 ; 
            RECT 28.65 38.535 28.85 39.855 ; 
            RECT 29.47 15.025 29.67 17.04 ; 
            RECT 29.47 26.78 29.67 28.795 ; 
            RECT 29.47 38.535 29.67 40.55 ; 
            RECT 36.95 15.025 37.15 16.345 ; 
            RECT 36.95 26.78 37.15 28.1 ; 
            RECT 36.95 38.535 37.15 39.855 ; 
            RECT 37.77 15.025 37.97 17.04 ; 
            RECT 37.77 26.78 37.97 28.795 ; 
            RECT 37.77 38.535 37.97 40.55 ; 
            RECT 41.235 9.61 41.435 27.48 ; 
            RECT 41.865 10.565 42.065 27.48 ; 
            RECT 42.03 5.465 42.33 5.765 ; 
            RECT 42.495 10.565 42.695 26.66 ; 
            RECT 43.125 11.52 43.325 26.66 ; 
            RECT 43.29 6.065 43.59 6.365 ; 
            RECT 43.755 11.52 43.955 25.84 ; 
            RECT 44.385 12.475 44.585 38.825 ; 
            RECT 44.55 6.665 44.85 6.965 ; 
            RECT 45.18 4.865 45.48 5.165 ; 
        LAYER Metal5 ;
            RECT 0 16.75 7.7 24.9 ; 
            RECT 0 28.505 7.7 36.655 ; 
            RECT 0 40.26 7.7 48.41 ; 
            RECT 3.54 15.89 4.16 16.51 ; 
            RECT 3.54 27.645 4.16 28.265 ; 
            RECT 3.54 39.4 4.16 40.02 ; 
            RECT 8.3 16.75 16 24.9 ; 
            RECT 8.3 28.505 16 36.655 ; 
            RECT 8.3 40.26 16 48.41 ; 
            RECT 11.84 15.89 12.46 16.51 ; 
            RECT 11.84 27.645 12.46 28.265 ; 
            RECT 11.84 39.4 12.46 40.02 ; 
            RECT 16.6 16.75 24.3 24.9 ; 
            RECT 16.6 28.505 24.3 36.655 ; 
            RECT 16.6 40.26 24.3 48.41 ; 
            RECT 20.14 15.89 20.76 16.51 ; 
            RECT 20.14 27.645 20.76 28.265 ; 
            RECT 20.14 39.4 20.76 40.02 ; 
            RECT 24.9 16.75 32.6 24.9 ; 
            RECT 24.9 28.505 32.6 36.655 ; 
            RECT 24.9 40.26 32.6 48.41 ; 
            RECT 28.44 15.89 29.06 16.51 ; 
            RECT 28.44 27.645 29.06 28.265 ; 
            RECT 28.44 39.4 29.06 40.02 ; 
            RECT 33.2 16.75 40.9 24.9 ; 
            RECT 33.2 28.505 40.9 36.655 ; 
            RECT 33.2 40.26 40.9 48.41 ; 
            RECT 36.74 15.89 37.36 16.51 ; 
            RECT 36.74 27.645 37.36 28.265 ; 
            RECT 36.74 39.4 37.36 40.02 ; 
        LAYER TopMetal1 ;
            RECT 0.54 17.74 7.16 24.36 ; 
            RECT 0.54 29.495 7.16 36.115 ; 
            RECT 0.54 41.25 7.16 47.87 ; 
            RECT 3.03 15.57 4.67 17.8 ; 
            RECT 3.03 27.325 4.67 29.555 ; 
            RECT 3.03 39.08 4.67 41.31 ; 
            RECT 8.84 17.74 15.46 24.36 ; 
            RECT 8.84 29.495 15.46 36.115 ; 
            RECT 8.84 41.25 15.46 47.87 ; 
            RECT 11.33 15.57 12.97 17.8 ; 
            RECT 11.33 27.325 12.97 29.555 ; 
            RECT 11.33 39.08 12.97 41.31 ; 
            RECT 17.14 17.74 23.76 24.36 ; 
            RECT 17.14 29.495 23.76 36.115 ; 
            RECT 17.14 41.25 23.76 47.87 ; 
            RECT 19.63 15.57 21.27 17.8 ; 
            RECT 19.63 27.325 21.27 29.555 ; 
            RECT 19.63 39.08 21.27 41.31 ; 
            RECT 25.44 17.74 32.06 24.36 ; 
            RECT 25.44 29.495 32.06 36.115 ; 
            RECT 25.44 41.25 32.06 47.87 ; 
            RECT 27.93 15.57 29.57 17.8 ; 
            RECT 27.93 27.325 29.57 29.555 ; 
            RECT 27.93 39.08 29.57 41.31 ; 
            RECT 33.74 17.74 40.36 24.36 ; 
            RECT 33.74 29.495 40.36 36.115 ; 
            RECT 33.74 41.25 40.36 47.87 ; 
            RECT 36.23 15.57 37.87 17.8 ; 
            RECT 36.23 27.325 37.87 29.555 ; 
            RECT 36.23 39.08 37.87 41.31 ; 
    END 
END pg_bank 
END LIBRARY 

