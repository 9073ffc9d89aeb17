# pg_ring abstract, written by uwb-pg (crates/uwb-pg)
MACRO pg_ring ; 
    CLASS BLOCK  ;
    ORIGIN 0 0 ;
    SIZE 11.405 BY 50.005 ;
    PIN start 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER Metal3 ;
                RECT 9.485 3.52 9.785 6.315 ; 
        END 
    END start 
    PIN vctrl 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER Metal3 ;
                RECT 10.565 14.78 10.865 15.38 ; 
        END 
    END vctrl 
    PIN mon 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER Metal3 ;
                RECT 10.025 0.5 10.325 45.19 ; 
        END 
    END mon 
    PIN vdd 
        DIRECTION INOUT ; 
        USE POWER ; 
        PORT 
            LAYER Metal3 ;
                RECT 0 5.56 0.6 41.515 ; 
        END 
    END vdd 
    PIN vss 
        DIRECTION INOUT ; 
        USE GROUND ; 
        PORT 
            LAYER Metal3 ;
                RECT 0.84 0.035 1.44 45.76 ; 
        END 
    END vss 
    OBS 
        LAYER Metal1 ;
            RECT 1.73 0.05 8.115 0.31 ; 
            RECT 1.73 0.31 1.99 4.005 ; 
            RECT 1.73 4.005 8.115 4.265 ; 
            RECT 1.73 16.835 6.075 17.095 ; 
            RECT 1.73 17.095 1.99 20.79 ; 
            RECT 1.73 20.79 6.075 21.05 ; 
            RECT 1.73 28.375 6.58 28.635 ; 
            RECT 1.73 28.635 1.99 32.585 ; 
            RECT 1.73 32.585 6.58 32.845 ; 
            RECT 1.73 33.945 6.075 34.205 ; 
            RECT 1.73 34.205 1.99 37.9 ; 
            RECT 1.73 37.9 6.075 38.16 ; 
            RECT 1.73 45.485 6.58 45.745 ; 
            RECT 1.73 45.745 1.99 49.695 ; 
            RECT 1.73 49.695 6.58 49.955 ; 
            RECT 1.94 5.575 6.285 5.835 ; 
            RECT 1.94 5.835 2.2 9.53 ; 
            RECT 1.94 9.53 6.285 9.79 ; 
            RECT 1.94 11.31 4.755 11.57 ; 
            RECT 1.94 11.57 2.2 15.265 ; 
            RECT 1.94 15.265 4.755 15.525 ; 
            RECT 1.94 22.36 7.305 22.62 ; 
            RECT 1.94 22.62 2.2 26.315 ; 
            RECT 1.94 26.315 7.305 26.575 ; 
            RECT 1.94 39.47 7.305 39.73 ; 
            RECT 1.94 39.73 2.2 43.425 ; 
            RECT 1.94 43.425 7.305 43.685 ; 
            RECT 1.99 30.45 2.815 30.77 ; 
            RECT 1.99 47.56 2.815 47.88 ; 
            RECT 2.265 1.175 2.475 3.135 ; 
            RECT 2.265 17.96 2.475 19.92 ; 
            RECT 2.265 35.07 2.475 37.03 ; 
            RECT 2.475 6.7 2.685 8.66 ; 
            RECT 2.475 12.435 2.685 14.395 ; 
            RECT 2.475 23.485 2.685 25.445 ; 
            RECT 2.475 40.595 2.685 42.555 ; 
            RECT 2.515 0.15 2.735 0.775 ; 
            RECT 2.515 16.935 2.735 17.56 ; 
            RECT 2.515 34.045 2.735 34.67 ; 
            RECT 2.655 29.18 2.955 29.48 ; 
            RECT 2.655 29.18 2.955 32.04 ; 
            RECT 2.655 31.74 2.955 32.04 ; 
            RECT 2.655 46.29 2.955 46.59 ; 
            RECT 2.655 46.29 2.955 49.15 ; 
            RECT 2.655 48.85 2.955 49.15 ; 
            RECT 2.725 5.675 2.945 6.3 ; 
            RECT 2.725 11.41 2.945 12.035 ; 
            RECT 2.725 22.46 2.945 23.085 ; 
            RECT 2.725 39.57 2.945 40.195 ; 
            RECT 2.775 1.175 2.985 3.135 ; 
            RECT 2.775 17.96 2.985 19.92 ; 
            RECT 2.775 35.07 2.985 37.03 ; 
            RECT 2.985 6.7 3.195 8.66 ; 
            RECT 2.985 12.435 3.195 14.395 ; 
            RECT 2.985 23.485 3.195 25.445 ; 
            RECT 2.985 40.595 3.195 42.555 ; 
            RECT 3.09 3.56 6.75 3.77 ; 
            RECT 3.09 20.345 4.71 20.555 ; 
            RECT 3.09 37.455 4.71 37.665 ; 
            RECT 3.13 14.82 3.56 15.03 ; 
            RECT 3.285 1.175 3.495 3.135 ; 
            RECT 3.285 17.96 3.495 19.92 ; 
            RECT 3.285 35.07 3.495 37.03 ; 
            RECT 3.3 9.085 4.92 9.295 ; 
            RECT 3.3 25.87 5.94 26.08 ; 
            RECT 3.3 42.98 5.94 43.19 ; 
            RECT 3.495 6.7 3.705 8.66 ; 
            RECT 3.495 12.435 3.705 14.395 ; 
            RECT 3.495 23.485 3.705 25.445 ; 
            RECT 3.495 40.595 3.705 42.555 ; 
            RECT 3.555 29.18 3.855 29.48 ; 
            RECT 3.555 31.74 3.855 32.04 ; 
            RECT 3.555 31.74 4.755 32.04 ; 
            RECT 3.555 46.29 3.855 46.59 ; 
            RECT 3.555 48.85 3.855 49.15 ; 
            RECT 3.555 48.85 4.755 49.15 ; 
            RECT 3.6 0.54 6.24 0.75 ; 
            RECT 3.64 6.065 4.07 6.275 ; 
            RECT 3.745 11.41 3.965 12.035 ; 
            RECT 3.795 1.175 4.005 3.135 ; 
            RECT 3.795 17.96 4.005 19.92 ; 
            RECT 3.795 35.07 4.005 37.03 ; 
            RECT 4.005 6.7 4.215 8.66 ; 
            RECT 4.005 12.435 4.215 14.395 ; 
            RECT 4.005 23.485 4.215 25.445 ; 
            RECT 4.005 40.595 4.215 42.555 ; 
            RECT 4.305 1.175 4.515 3.135 ; 
            RECT 4.305 17.96 4.515 19.92 ; 
            RECT 4.305 35.07 4.515 37.03 ; 
            RECT 4.455 29.18 4.755 29.48 ; 
            RECT 4.455 31.74 4.755 32.04 ; 
            RECT 4.455 46.29 4.755 46.59 ; 
            RECT 4.455 48.85 4.755 49.15 ; 
            RECT 4.495 11.57 4.755 15.265 ; 
            RECT 4.515 6.7 4.725 8.66 ; 
            RECT 4.515 23.485 4.725 25.445 ; 
            RECT 4.515 40.595 4.725 42.555 ; 
            RECT 4.815 1.175 5.025 3.135 ; 
            RECT 4.815 17.96 5.025 19.92 ; 
            RECT 4.815 35.07 5.025 37.03 ; 
            RECT 5.025 6.7 5.235 8.66 ; 
            RECT 5.025 23.485 5.235 25.445 ; 
            RECT 5.025 40.595 5.235 42.555 ; 
            RECT 5.065 16.935 5.285 17.56 ; 
            RECT 5.065 34.045 5.285 34.67 ; 
            RECT 5.275 5.675 5.495 6.3 ; 
            RECT 5.325 1.175 5.535 3.135 ; 
            RECT 5.325 17.96 5.535 19.92 ; 
            RECT 5.325 35.07 5.535 37.03 ; 
            RECT 5.355 29.18 5.655 29.48 ; 
            RECT 5.355 29.18 5.655 32.04 ; 
            RECT 5.355 31.74 5.655 32.04 ; 
            RECT 5.355 46.29 5.655 46.59 ; 
            RECT 5.355 46.29 5.655 49.15 ; 
            RECT 5.355 48.85 5.655 49.15 ; 
            RECT 5.495 30.45 6.32 30.77 ; 
            RECT 5.495 47.56 6.32 47.88 ; 
            RECT 5.535 6.7 5.745 8.66 ; 
            RECT 5.535 23.485 5.745 25.445 ; 
            RECT 5.535 40.595 5.745 42.555 ; 
            RECT 5.815 17.095 6.075 20.79 ; 
            RECT 5.815 34.205 6.075 37.9 ; 
            RECT 5.835 1.175 6.045 3.135 ; 
            RECT 6.025 5.835 6.285 9.53 ; 
            RECT 6.045 23.485 6.255 25.445 ; 
            RECT 6.045 40.595 6.255 42.555 ; 
            RECT 6.295 22.46 6.515 23.085 ; 
            RECT 6.295 39.57 6.515 40.195 ; 
            RECT 6.32 28.635 6.58 32.585 ; 
            RECT 6.32 45.745 6.58 49.695 ; 
            RECT 6.345 1.175 6.555 3.135 ; 
            RECT 6.555 23.485 6.765 25.445 ; 
            RECT 6.555 40.595 6.765 42.555 ; 
            RECT 6.855 1.175 7.065 3.135 ; 
            RECT 7.045 22.62 7.305 26.315 ; 
            RECT 7.045 39.73 7.305 43.425 ; 
            RECT 7.105 0.15 7.325 0.775 ; 
            RECT 7.365 1.175 7.575 3.135 ; 
            RECT 7.855 0.31 8.115 4.005 ; 
        LAYER Metal2 ;
            RECT 0 5.605 2.805 5.805 ; 
            RECT 0 7.375 5.785 7.575 ; 
            RECT 0 11.34 2.805 11.54 ; 
            RECT 0 22.39 2.805 22.59 ; 
            RECT 0 24.16 6.805 24.36 ; 
            RECT 0 39.5 2.805 39.7 ; 
            RECT 0 41.27 6.805 41.47 ; 
            RECT 0.84 0.08 2.595 0.28 ; 
            RECT 0.84 1.645 7.615 1.845 ; 
            RECT 0.84 16.865 2.595 17.065 ; 
            RECT 0.84 18.635 5.575 18.835 ; 
            RECT 0.84 28.405 2.595 28.605 ; 
            RECT 0.84 33.975 2.595 34.175 ; 
            RECT 0.84 35.745 5.575 35.945 ; 
            RECT 0.84 45.515 2.595 45.715 ; 
            RECT 1.715 1.645 7.615 1.845 ; 
            RECT 1.715 18.635 5.575 18.835 ; 
            RECT 1.715 35.745 5.575 35.945 ; 
            RECT 1.865 0.08 2.595 0.28 ; 
            RECT 1.865 16.865 2.595 17.065 ; 
            RECT 1.865 28.405 2.595 28.605 ; 
            RECT 1.865 33.975 2.595 34.175 ; 
            RECT 1.865 45.515 2.595 45.715 ; 
            RECT 1.925 7.375 5.785 7.575 ; 
            RECT 1.925 24.16 6.805 24.36 ; 
            RECT 1.925 41.27 6.805 41.47 ; 
            RECT 2.075 5.605 2.805 5.805 ; 
            RECT 2.075 11.34 2.805 11.54 ; 
            RECT 2.075 22.39 2.805 22.59 ; 
            RECT 2.075 39.5 2.805 39.7 ; 
            RECT 2.435 13.11 3.235 13.31 ; 
            RECT 2.435 13.11 10.325 13.31 ; 
            RECT 2.98 14.825 3.71 15.025 ; 
            RECT 2.98 14.825 10.865 15.025 ; 
            RECT 3.245 2.055 6.595 2.255 ; 
            RECT 3.245 2.055 8.705 2.255 ; 
            RECT 3.245 19.045 4.555 19.245 ; 
            RECT 3.245 19.045 11.405 19.245 ; 
            RECT 3.245 36.155 4.555 36.355 ; 
            RECT 3.245 36.155 10.325 36.355 ; 
            RECT 3.455 7.785 4.765 7.985 ; 
            RECT 3.455 7.785 9.245 7.985 ; 
            RECT 3.455 13.52 4.255 13.72 ; 
            RECT 3.455 13.52 9.245 13.72 ; 
            RECT 3.455 24.57 5.785 24.77 ; 
            RECT 3.455 24.57 11.405 24.77 ; 
            RECT 3.455 41.68 5.785 41.88 ; 
            RECT 3.455 41.68 10.325 41.88 ; 
            RECT 3.49 6.07 4.22 6.27 ; 
            RECT 3.49 6.07 9.785 6.27 ; 
            RECT 3.535 20.35 4.265 20.55 ; 
            RECT 3.535 20.35 9.245 20.55 ; 
            RECT 3.535 37.46 4.265 37.66 ; 
            RECT 3.535 37.46 11.405 37.66 ; 
            RECT 3.56 27.835 3.85 29.475 ; 
            RECT 3.56 27.835 11.405 28.035 ; 
            RECT 3.56 44.945 3.85 46.585 ; 
            RECT 3.56 44.945 10.325 45.145 ; 
            RECT 3.745 9.09 4.475 9.29 ; 
            RECT 3.745 9.09 10.325 9.29 ; 
            RECT 3.755 2.465 6.085 2.665 ; 
            RECT 3.755 2.465 9.245 2.665 ; 
            RECT 4.255 25.875 4.985 26.075 ; 
            RECT 4.255 25.875 9.245 26.075 ; 
            RECT 4.255 42.985 4.985 43.185 ; 
            RECT 4.255 42.985 11.405 43.185 ; 
            RECT 4.46 29.185 4.75 30.825 ; 
            RECT 4.46 30.625 9.245 30.825 ; 
            RECT 4.46 46.295 4.75 47.935 ; 
            RECT 4.46 47.735 11.405 47.935 ; 
            RECT 4.555 0.545 5.285 0.745 ; 
            RECT 4.555 0.545 10.325 0.745 ; 
            RECT 4.555 3.565 5.285 3.765 ; 
            RECT 4.555 3.565 9.785 3.765 ; 
        LAYER Metal3 ;
            RECT 8.405 2.01 8.705 2.61 ; 
            RECT 8.945 2.42 9.245 30.87 ; 
            RECT 11.105 19 11.405 47.98 ; 
    END 
END pg_ring 
END LIBRARY 

